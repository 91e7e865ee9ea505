#!/usr/bin/env python3
# Fouref switches layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layout_core as lc  # noqa: E402

OUT = os.path.join(lc.ROOT, "build", "gds", "fouref_switches.gds")
NETLIST = "spice/fouref_switches.spice"

# channel order, from the bottom: the sensor's nets beside its rows below, the pull paths and the
# op-amp's nodes above; gate sits between vss and quiet static nets, away from pd and por
NETS = ["sxp", "sx", "sm", "su", "pdn", "pd", "vdd", "s2m", "x1", "d1", "por", "pr", "vss", "gate", "b"]
PORTS = ["gate", "x1", "d1", "b", "pd", "por", "vdd", "vss"]


def mos_blocks(netlist):
    """The small switches and the inverter in one NMOS and one PMOS row, MSU1 in a row of its own,
    and the sensor's two long pull-up halves each in a row of their own."""
    size = lambda name, nets: lc.mos_size(netlist, name, nets)  # noqa: E731

    # small NMOS: inverter, holds, POR pull and join, sensor's output pair
    small_n = lc.Block("switches_nmos")
    lc.mos_row(small_n, 0.0, [size("XMIN", ("pdn", "pd", "vss")),
                              size("XS2A", ("x1", "pd", "s2m")), size("XS2B", ("s2m", "pd", "vss")),
                              size("XMP", ("pr", "por", "vss")), size("XMJ", ("x1", "por", "d1")),
                              size("XMSU2", ("su", "sx", "sm")), size("XMSU3", ("sm", "pdn", "vss"))])

    small_p = lc.Block("switches_pmos")
    lc.mos_row(small_p, 0.0, [size("XMIP", ("pdn", "pd", "vdd")), size("XS1", ("gate", "pdn", "vdd"))],
               well="vdd")

    # long devices of the restart sensor
    sensor = lc.Block("switches_msu1")
    lc.mos_row(sensor, 0.0, [size("XMSU1", ("sx", "b", "vss"))])
    pull_a = lc.Block("switches_msupa")
    lc.mos_row(pull_a, 0.0, [size("XMSUPA", ("sxp", "vss", "vdd"))], well="vdd")
    pull_b = lc.Block("switches_msupb")
    lc.mos_row(pull_b, 0.0, [size("XMSUPB", ("sx", "vss", "sxp"))], well="vdd")
    return small_n, small_p, sensor, pull_a, pull_b


def resistor_block(netlist):
    """RP and RU interleaved in one rppd row with two dummies at each end."""
    rp = lc.string_of(netlist, "RP", "gate", "pr", separator="")
    # RU runs from its far end, so that the two strings leave gate at opposite ends of the row
    ru = lc.string_of(netlist, "RU", "su", "gate", separator="")
    model, params = netlist["XRP1"]
    if netlist["XRU1"][1]["w"] != params["w"] or ru[5] != rp[5]:
        raise SystemExit("layout_switches: RP and RU must share one unit for the matrix")
    # Keep the matrix's own 1.4 um pitch, not abutting units as in the core: a string's bottom end steps
    # aside by half a pitch on Metal3, and that step must clear a stub's pad and space (0.62 um). The
    # units' SalBlock then stands 0.5 um apart (Sal.b, 0.42 um).
    return lc.matrix("switches_rppd", model, params["w"], rp[5], [rp, ru], dummies=2)


def cap_block(netlist):
    """CSX on sx, its bottom plate on vss."""
    block = lc.Block("switches_csx")
    params = netlist["XCSX"][1]
    _, top, bottom = lc.mim(block, params["w"], params["l"], 0.0, 0.0)
    block.pin("sx", "Metal5", *top)
    block.pin("vss", "Metal5", *bottom)
    return block


def draw():
    """The fouref_switches cell; returns it with its tracks, stubs and spans."""
    netlist = lc.devices(NETLIST)
    small_n, small_p, sensor, pull_a, pull_b = mos_blocks(netlist)
    resistors = resistor_block(netlist)
    cap = cap_block(netlist)
    rows = {"bottom": [[sensor, pull_a, pull_b]],
            "top": [[small_n, resistors, small_p], [cap]]}
    return lc.channel("fouref_switches", rows, NETS, PORTS, edge="left")


def main():
    lc.build(draw, OUT, "layout_switches")


if __name__ == "__main__":
    main()
