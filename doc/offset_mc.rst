Offset Monte Carlo
==================

This file is written by tools/offset_mc.py. The run below drew the kit's mismatch models at operating points,
with the trim code at 0 and the LO at rest, and referred the Gilbert IF-pair imbalance to the IF input through its
response to 10 uA of DC into if_in, about 0.5 mV across the termination. The sign is that of the
voltage across the termination that nulls the imbalance. Seeds are 1 to 200 at each corner.

Command: ``make offset-mc (python3 tools/offset_mc.py --samples 200 --corners slow_cold fast_hot)``, 2.2 minutes on 4 workers.

.. list-table:: IF-referred offset against the +-6.3 mV trim range
   :header-rows: 1

   * - Corner
     - Samples
     - Mean (mV)
     - Sigma (mV)
     - 3 sigma (mV)
     - Largest (mV)
     - Outside the range
   * - slow_cold
     - 200
     - +0.164
     - 1.412
     - 4.237
     - +3.791 (seed 171)
     - 0
   * - fast_hot
     - 200
     - +0.204
     - 1.856
     - 5.569
     - +4.999 (seed 171)
     - 0
