# ==============================================================================
# test_noise.py -- rppd noise in ngspice and the noise grouping
# ==============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from benches import noise_sources
from benches.noise_sources import NoiseError

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
BOLTZMANN = 1.380649e-23


# ------------------------------------------------------------------------------
# rppd noise in .noise
# ------------------------------------------------------------------------------
# The kit's rppd is the OSDI model r3_cmc. One unloaded resistor carries 10 uA,
# so the test also meets its flicker term, and the white part of its output
# noise is compared with 4kTR over the band.

RPPD_DECK = """\
* rppd noise in .noise
.lib {pdk}/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27
.options sparse
Vin  in   0  DC 0 AC 1
Rin  in   0  1k
Ib   0    out  DC 10u
Xr   out  0    0  rppd w=0.5u l=196u
.control
op
let r_ohm = v(out) / 10u
echo "r_ohm = $&r_ohm"
noise v(out) vin dec 20 1 10meg 1
setplot noise2
print all
.endc
.end
"""


def rppd_noise(folder):
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"osdi '{PDK / 'libs.tech/ngspice/osdi/r3_cmc.osdi'}'\n")
    (folder / "rppd.sp").write_text(RPPD_DECK.format(pdk=PDK))
    done = subprocess.run(["ngspice", "-b", "rppd.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^(\S.*?)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def test_rppd_body_noise_is_4ktr(tmp_path):
    figures = rppd_noise(tmp_path)
    thermal = figures["onoise_total_n.xr.nr1_body thermal noise"]
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * figures["r_ohm"] * (10e6 - 1))
    assert thermal == pytest.approx(expected, rel=0.02)
    assert figures["onoise_total_n.xr.nr1_body 1/f noise"] > 0
    assert figures["onoise_total"] == pytest.approx(
        math.sqrt(sum(value ** 2 for name, value in figures.items()
                      if name.startswith("onoise_total_n.xr.nr1_"))), rel=0.01)


# ------------------------------------------------------------------------------
# Grouping
# ------------------------------------------------------------------------------

SUMMARY = """\
inoise_total = 1.0e-01
onoise_total = 5.0e-04
onoise_total_n.xdut.xamp.xmp1.nsg13_lv_pmos = 9.0e-03
onoise_total_n.xdut.xamp.xmp1.nsg13_lv_pmos_flicker = 0.0e+00
onoise_total_n.xdut.xamp.xmp1.nsg13_lv_pmos_flicker = 3.0e-04
onoise_total_n.xdut.xlpf.xr1p.nr1 = 1.0e-02
onoise_total_n.xdut.xlpf.xr1p.nr1_body thermal noise = 4.0e-04
onoise_total_rsp = 0.0e+00
onoise_total_rsp_thermal = 0.0e+00
"""


def test_groups_add_sources_not_device_sums():
    figures = noise_sources.summarise(SUMMARY)
    assert figures["opamp_pair_uv_rms"] == pytest.approx(300)
    assert figures["ladders_uv_rms"] == pytest.approx(400)
    assert figures["fixture_uv_rms"] == 0
    assert figures["flicker_uv_rms"] == pytest.approx(300)
    assert figures["white_uv_rms"] == pytest.approx(400)


def test_sources_that_miss_the_total_fail():
    with pytest.raises(NoiseError, match="add up"):
        noise_sources.summarise(SUMMARY.replace("onoise_total = 5.0e-04", "onoise_total = 6.0e-04"))


def test_missing_contributions_fail():
    with pytest.raises(NoiseError, match="no device contributions"):
        noise_sources.summarise("onoise_total = 5.0e-04\n")


def test_unread_line_fails():
    with pytest.raises(NoiseError, match="not a noise total"):
        noise_sources.summarise(SUMMARY + "Error: something\n")


PAIR_CELLS = """\
.subckt rmsdet_core vdd vss en_off inp inn vcm icore vs_sig vs_rep
X9 drain inn vs_sig vss sg13_lv_nmos w=5u l=2u
.ends rmsdet_core
.subckt rmsdet_opamp vdd vss en enb ibias inp inn out hold
X0 tail tail tail tail sg13_lv_pmos w=20u l=1u ng=2
X4 foldn inn tail tail sg13_lv_pmos w=20u l=1u ng=2
X7 foldp inp tail tail sg13_lv_pmos w=20u l=1u ng=2
X8 tail enb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends rmsdet_opamp
"""


def test_pair_is_found_by_its_gates():
    assert noise_sources.pair_prefixes(PAIR_CELLS) == ("xdut.xamp.x4.", "xdut.xamp.x7.")


def test_extracted_pair_is_grouped():
    summary = SUMMARY.replace("xdut.xamp.xmp1.", "xdut.xamp.x4.")
    figures = noise_sources.summarise(summary, noise_sources.pair_prefixes(PAIR_CELLS))
    assert figures["opamp_pair_uv_rms"] == pytest.approx(300)
    assert figures["opamp_other_uv_rms"] == 0


def test_cells_without_an_opamp_fail():
    with pytest.raises(noise_sources.NoiseError):
        noise_sources.pair_prefixes(PAIR_CELLS.replace("rmsdet_opamp", "rmsdet_other"))
