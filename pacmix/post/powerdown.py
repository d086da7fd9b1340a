"""powerdown: mean current that the IP draws in power-down over the last 20 CLK periods, with PD high
from t = 0, LO and CLK running and CODE changing at 225 MS/s (the decoder's outputs come from its RTL,
clocked by the parked CK). The reference has its own supply and is not counted.

ipd_ua is the VDD current plus the mean currents drawn from the bench's drivers of LO_P, LO_N, CLK, PD
and D0..D18. The input pins count because the running LO and CLK push charge through the input
stages' junctions into VDD: VDD alone can read below zero while the drivers supply that charge, and
the IP still costs it. ivdd_ua and iin_ua print the two parts."""

from .. import record, stimulus
from . import figure, mean_over, retimed, run, transient

INPUTS = ["vlop", "vlon", "vclk", "vpd"] + [f"vd{bit}" for bit in range(stimulus.BITS)]


def main():
    plot = transient("powerdown", "powerdown")
    retimed(plot)
    stop = record.POWERDOWN["stop"]
    start = stop - record.POWERDOWN["periods"] * record.TS
    supply = -mean_over(plot, "i(vdd)", start, stop)
    inputs = -sum(mean_over(plot, f"i({name})", start, stop) for name in INPUTS)
    figure("ivdd_ua", supply * 1e6)
    figure("iin_ua", inputs * 1e6)
    figure("ipd_ua", (supply + inputs) * 1e6)


if __name__ == "__main__":
    run(main)
