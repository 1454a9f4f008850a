"""VCE of every npn13G2 at full drive"""

import os
import re
import sys
from pathlib import Path

from fenmix import benches, kit, netlist, trim

CONDUCTING_A = 10e-6
ROW = re.compile(r"^vce (\S+) (\S+) (\S+) (\S+)\s*$", re.M)


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def deck(header_path, netlist_path, devices):
    """A conversion transient that reduces each device's VCE to its highest and its lowest while conducting.

    The tones rise over the settling time, so the extremes are read over one whole IF period after it.
    """
    stop_s = benches.SETTLE_S + 1 / benches.IF_HZ
    nodes = sorted({node for device in devices for node in (device.collector, device.emitter) if node != "0"})
    lines = ["Fenmix headroom", f".include {header_path}", f".include {netlist_path}",
             trim.bench_params(lo_on=1, if_dbm=benches.IF_DBM).rstrip(), f".include {trim.FIXTURE}",
             ".save " + " ".join(f"v({node})" for node in nodes), *(f".save {device.current}" for device in devices),
             ".control", "set noaskquit", f"tran 1p {stop_s:.6e} {benches.SETTLE_S:.6e} 4p"]
    for index, device in enumerate(devices):
        lines += [f"let vce = {voltage(device.collector)} - {voltage(device.emitter)}",
                  f"let on = {device.current} gt {CONDUCTING_A}",
                  "let high = vecmax(vce)", "let low = vecmin(vce + 10*(1 - on))", f"let current = mean({device.current})",
                  f"echo vce {index} $&high $&low $&current"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist_path, header_path = Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_HEADER"])
    try:
        nets = ["vcc", "0", "if_in", "lo_in", "rf_out", "iref", "trim_sign", *(f"trim_mag{bit}" for bit in range(6))]
        text = netlist_path.read_text() + "\n" + (kit.ROOT / "ip/fenmix.spice").read_text()
        devices = netlist.npn_devices(text, "fenmix", "xdut", nets)
        if not devices:
            raise netlist.NetlistError("the netlist has no npn13G2")
        print(f"headroom: {len(devices)} npn13G2 units at full drive", flush=True)
        path = folder / "headroom.spice"
        path.write_text(deck(header_path.resolve(), netlist_path.resolve(), devices))
        output = kit.run(path)
    except (kit.SimulationError, netlist.NetlistError) as error:
        print(f"error: headroom: {error}", file=sys.stderr)
        return 1
    rows = {int(match[1]): match.groups()[1:] for match in ROW.finditer(output)}
    if sorted(rows) != list(range(len(devices))):
        print(f"error: headroom: {len(devices) - len(rows)} devices have no VCE line", file=sys.stderr)
        return 1
    try:
        highs = {index: float(row[0]) for index, row in rows.items()}
        lows = {index: float(row[1]) for index, row in rows.items() if float(row[2]) > CONDUCTING_A}
    except ValueError:
        print("error: headroom: an unreadable VCE line", file=sys.stderr)
        return 1
    if not lows:
        print("error: headroom: no device conducts", file=sys.stderr)
        return 1
    highest, lowest = max(highs, key=highs.get), min(lows, key=lows.get)
    print(f"headroom: highest VCE {highs[highest]:.3f} V at {devices[highest].path}")
    print(f"headroom: lowest VCE while conducting {lows[lowest]:.3f} V at {devices[lowest].path}")
    print(f"vce_max_v = {highs[highest]:.4f}")
    print(f"vce_min_v = {lows[lowest]:.4f}")
    print(f"devices_counted = {len(devices)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
