# =============================================================================
# stability.py -- loop gain of the difference amplifier
# =============================================================================
"""Loop gain by Middlebrook's double injection at the op-amp output, running and held.

The loop is broken in this bench's own copy of the top level, between the
op-amp output and vout, by a 0 V source (voltage injection) and a current
source into vout (current injection). With Tv = -v(a)/v(b) and
Ti = -i(a->b)/(i(a->b) + 1), T = (Tv Ti - 1)/(Tv + Ti + 2) holds whatever the
impedances on either side of the break.
"""

import math

from benches import measure
from benches.common import NOMINAL_GAIN, NOMINAL_OFFSET, figure, main, row_temp
from benches.spice import read_wrdata

AMP_LINE = "Xamp    vdd vss en_on en_off iamp amp_p amp_n vout hold rmsdet_opamp"
BROKEN = "\n".join([
    "Xamp    vdd vss en_on en_off iamp amp_p amp_n loop_a hold rmsdet_opamp",
    "Vprobe  loop_a vout DC 0 AC {probe_v}",
    "Iprobe  0 vout DC 0 AC {probe_i}",
])


LPF_LINE = "amp_p amp_n vout vzero inj_p inj_n hold rmsdet_lpf"


def loop_margin(detector, top, name):
    """Unity frequency, phase margin and DC loop gain of one loop configuration."""
    detector.top_override = top
    body = detector.fixture(NOMINAL_GAIN, NOMINAL_OFFSET, "DC {vcm}", "DC {vcm}")
    body = ".param probe_v=1 probe_i=0\n" + body
    control = "\n".join([
        "ac dec 50 1k 1g",
        "alterparam probe_v=0",
        "alterparam probe_i=1",
        "reset",
        "ac dec 50 1k 1g",
        "let tv = -ac1.v(xdut.loop_a) / ac1.v(vout)",
        "let ia = i(v.xdut.vprobe)",
        "let ti = -ia / (ia + 1)",
        "let loop = (tv * ti - 1) / (tv + ti + 2)",
        "let loop_re = real(loop)",
        "let loop_im = imag(loop)",
        "wrdata loop.txt loop_re loop_im",
    ])
    folder, _ = detector.run(name, detector.deck(row_temp(), body, control))
    frequency, (real, imag) = read_wrdata(folder / "loop.txt", 2)
    crossing, margin = measure.phase_margin(frequency, real, imag)
    return crossing, margin, 20 * math.log10(abs(complex(real[0], imag[0])))


def bench(detector):
    top = detector.top_level()
    for line in (AMP_LINE, LPF_LINE):
        if top.count(line) != 1:
            raise RuntimeError(f"the top level of ip/rmsdet.spice holds {top.count(line)} copies of {line!r}")
    broken = top.replace(AMP_LINE, BROKEN)

    # Running loop, through the network and the averaging capacitors
    crossing, margin, gain = loop_margin(detector, broken, "loop")
    figure("dc_loop_gain_db", gain)
    figure("unity_mhz", crossing / 1e6)
    figure("phase_margin_deg", margin)

    # Wake loop: hold forced high, so the op-amp follows vzero. The source
    # overrides the op-amp's own hold driver, which has settled low.
    held = broken.replace(" hold rmsdet_", " hold_forced rmsdet_").replace(".ends rmsdet", "Vhold hold_forced vss DC {vdd}\n.ends rmsdet")
    crossing, margin, _ = loop_margin(detector, held, "hold_loop")
    figure("hold_unity_mhz", crossing / 1e6)
    figure("hold_phase_margin_deg", margin)


if __name__ == "__main__":
    main(bench)
