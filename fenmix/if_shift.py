"""IF-pair balance shift after the IF tone's start"""

import sys

from fenmix import benches, kit, netlist, parameters, trim


def main():
    folder, netlist_path, header_path, vdd, _ = benches.command_environment()
    try:
        sides = trim.probes(netlist_path.read_text())
        deck = folder / "if_shift.spice"
        deck.write_text(parameters.tone_deck(header_path.resolve(), netlist_path.resolve(), sides, (0, 0), vdd))
        print(f"if_shift: IF tone at {benches.IF_DBM} dBm, LO at rest, {len(sides['p'])} IF-pair units a side, "
              f"{parameters.TONE_POINTS} steps an IF period", flush=True)
        figures = parameters.scalars(kit.run(deck))
        if missing := [name for name in ("tone_side_p", "tone_side_n") if name not in figures]:
            raise parameters.MeasureError(f"the operating point printed no {', '.join(missing)}")
        balances = parameters.tone_balances(folder)
    except (parameters.MeasureError, kit.SimulationError, netlist.NetlistError) as error:
        print(f"error: if_shift: {error}", file=sys.stderr)
        return 1

    # report each window against the balance at rest
    rest = figures["tone_side_p"] - figures["tone_side_n"]
    for name, (start, stop) in parameters.tone_windows().items():
        print(f"if_shift: {name} window {start * 1e9:.2f} to {stop * 1e9:.2f} ns, "
              f"{(balances[name] - rest) * 1e6:+.4f} uA from rest")
    print(f"rest_balance_ua = {rest * 1e6:.4f}")
    print(f"record_shift_ua = {(balances['record'] - rest) * 1e6:.4f}")
    print(f"settled_shift_ua = {(balances['settled'] - rest) * 1e6:.4f}")
    print(f"settled_drift_ua = {(balances['settled'] - balances['midway']) * 1e6:.4f}")
    print(f"if_shift_ua = {(balances['record'] - balances['settled']) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
