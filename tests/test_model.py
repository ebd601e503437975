import shutil

import numpy as np
import pytest
from scipy.optimize import brentq

from marfold_model import blocks, error, fit, foldback, loop, noise, sense

FREQUENCY = np.logspace(0, 8, 801)
S = 2j * np.pi * FREQUENCY


# two-pole loop with a known margin

def test_two_pole_margin():
    gain = 1000 / ((1 + S / (2 * np.pi * 1e3)) * (1 + S / (2 * np.pi * 1e6)))
    exact = lambda f: abs(1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e6))) - 1
    crossing = brentq(exact, 1e3, 1e8)
    margin = 180 - np.degrees(np.arctan(crossing / 1e3) + np.arctan(crossing / 1e6))
    f_unity, model_margin = loop.crossover_and_margin(FREQUENCY, gain)
    assert f_unity == pytest.approx(crossing, rel=2e-3)
    assert model_margin == pytest.approx(margin, abs=0.1)


def test_loop_gain_sign_and_product():
    ota = -loop.ota_gain(S, 7e-5, 2e7, 5e-13, 6e5, 1.4e-10)
    driver = loop.driver_gain(S, 0.9, 1e6)
    output = loop.pass_gain(S, 0.2, 100, 36, 1e-6, 0.02)
    divider = loop.feedback_factor(S, 2 / 3, 1e6, 1.5e6)
    gain = loop.loop_gain(S, ota, driver, output, divider)
    assert gain[0].real > 0
    assert np.allclose(gain, -ota * driver * output * divider)


def test_loop_without_crossing_fails():
    with pytest.raises(ValueError):
        loop.crossover_and_margin(FREQUENCY, np.full(FREQUENCY.size, 0.5 + 0j))


# divider with a known ratio

def test_divider_ratio_and_fit():
    beta = loop.feedback_factor(S, 2 / 3, 9e5, 1.35e6)
    assert abs(beta[0]) == pytest.approx(2 / 3, rel=1e-6)
    values, residual = fit.divider(FREQUENCY, beta)
    assert values["beta"] == pytest.approx(2 / 3, rel=1e-4)
    assert values["f_zero"] == pytest.approx(9e5, rel=1e-3)
    assert values["f_pole"] == pytest.approx(1.35e6, rel=1e-3)
    assert residual < 1e-4


def test_ota_fit_recovers_parameters():
    truth = dict(gm=7.4e-5, r_out=3e7, c_out=5e-13, c_lag=1.4e-10)
    gain = -loop.ota_gain(S, truth["gm"], truth["r_out"], truth["c_out"], 6.2e5, truth["c_lag"])
    values, residual = fit.ota(FREQUENCY, gain, 6.2e5)
    for key, value in truth.items():
        assert values[key] == pytest.approx(value, rel=1e-3)
    assert residual < 1e-4


# fold line with known end points

def test_fold_line_end_points():
    slope, offset, r_fold = 0.69, 0.041, 6520.0
    assert foldback.fold_current(500, 0.0, slope, offset, r_fold) == pytest.approx(500 * 0.041 / 6520)
    assert foldback.fold_current(500, 1.71, slope, offset, r_fold) == pytest.approx(500 * (0.69 * 1.71 + 0.041) / 6520)


def test_cap_and_short_circuit():
    assert foldback.cap_current(500, 0.6, 3260) == pytest.approx(0.0920245, rel=1e-5)
    assert foldback.short_circuit_current(500, 3.0, 0.041, 6520) == pytest.approx(3 * 500 * 0.041 / 6520)


def test_restart_margin_against_load_line():
    vout = np.linspace(0, 1.8, 19)
    limit = foldback.limit_current(0.092, foldback.fold_current(500, vout, 0.69, 0.041, 6520))
    margin = foldback.restart_margin(vout, limit, 36)
    assert margin == pytest.approx(np.min(limit - vout / 36))
    assert foldback.restart_margin(vout, vout / 36 + 0.004, 36) == pytest.approx(0.004)


# worst picked in both orders

@pytest.mark.parametrize("model, transistors, expected", [
    ([92.0, 95.0], [90.0, 100.0], 5.0),
    ([95.0, 92.0], [100.0, 90.0], 5.0),
    ([88.0, 100.0], [80.0, 100.0], 10.0),
    ([100.0, 88.0], [100.0, 80.0], 10.0),
])
def test_onset_error_takes_the_worse_supply(model, transistors, expected):
    assert foldback.onset_error_pct(model, transistors) == pytest.approx(expected)


@pytest.mark.parametrize("model, transistors", [([92.0], [90.0, 91.0]), ([92.0, np.nan], [90.0, 91.0]),
                                                ([92.0, 93.0], [0.0, 91.0]), ([], [])])
def test_onset_error_rejects_missing_values(model, transistors):
    with pytest.raises(ValueError):
        foldback.onset_error_pct(model, transistors)


def test_min_picks_the_lower_mirror_in_both_orders():
    assert foldback.limit_current(0.09, np.array([0.1, 0.05])).tolist() == [0.09, 0.05]
    assert foldback.limit_current(0.09, np.array([0.05, 0.1])).tolist() == [0.05, 0.09]


def test_self_consistent_cap_uses_the_ratio_at_the_cap():
    current = np.linspace(0.01, 0.2, 50)
    ratio = 500 + 100 * current
    cap = sense.self_consistent_cap(current, ratio, 0.6, 3260)
    assert cap == pytest.approx((500 + 100 * cap) * 0.6 / 3260, rel=1e-6)


def test_cap_follows_the_comparator_trip_and_not_the_threshold():
    from marfold_model import bench
    current = np.linspace(0.01, 0.2, 50)
    curves = [{"vout": vout, "current": current, "n_sense": np.full(50, 500.0), "n_fold": np.full(50, 500.0)}
              for vout in (1.71, 1.5, 1.0, 0.5, 0.0)]
    supply = {"threshold": 0.35, "trip": 0.32, "slope": 0.39, "offset": 0.065, "curves": curves}
    model = bench.limiter_model(1750.0, 3500.0, supply)
    assert model["cap_ma"] == pytest.approx(500 * 0.32 / 1750 * 1e3, rel=1e-6)
    assert model["onset_ma"] == pytest.approx(model["cap_ma"])
    assert model["isc_ma"] == pytest.approx(500 * 0.065 / 3500 * 1e3, rel=1e-6)


# noise and error

def test_integrated_white_noise():
    frequency = np.logspace(1, 5, 41)
    assert noise.integrated(frequency, np.full(41, 1e-7)) == pytest.approx(1e-7 * np.sqrt(1e5 - 10), rel=1e-6)


def test_noise_band_must_be_covered():
    with pytest.raises(ValueError):
        noise.integrated(np.logspace(2, 5, 31), np.full(31, 1e-7))


def test_output_density_follows_the_closed_loop():
    gain = np.array([1e4 + 0j, 1e-3 + 0j])
    density = noise.output_density(np.array([1e-7, 1e-7]), gain, 2 / 3)
    assert density[0] == pytest.approx(1.5e-7, rel=1e-3)
    assert density[1] == pytest.approx(1.5e-10, rel=1e-2)


def test_output_resistance_and_load_regulation():
    resistance = error.output_resistance(2 / 3, 3000, 0.9, 0.2)
    assert resistance == pytest.approx(1 / (2 / 3 * 3000 * 0.9 * 0.2))
    assert error.load_regulation([0.0, 0.05], [0.01, 0.01]) == pytest.approx(5e-4)


# block results missing or garbled

def test_printed_value_missing_or_garbled(capsys):
    with pytest.raises(blocks.BlockError):
        blocks.printed("r_s = 3260\n", "r_f")
    with pytest.raises(blocks.BlockError):
        blocks.printed("r_f = nan\n", "r_f")
    with pytest.raises(blocks.BlockError):
        blocks.printed("r_f = 12abc\n", "r_f")
    assert blocks.printed("r_f = 6.5207e+03\n", "r_f") == pytest.approx(6520.7)
    assert capsys.readouterr().out == ""


def test_sense_sweep_garbled(tmp_path):
    path = tmp_path / "sense.txt"
    path.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(blocks.BlockError):
        blocks.sense_sweep(path)
    path.write_text("not numbers\n")
    with pytest.raises(blocks.BlockError):
        blocks.sense_sweep(path)
    with pytest.raises(blocks.BlockError):
        blocks.sense_sweep(tmp_path / "absent.txt")


def test_resistor_network_through_unnamed_nets():
    lines = ["X1 GND s1 GND sky130_fd_pr__res_high_po_1p41 l=12.95",
             "X2 net_1 s2 GND sky130_fd_pr__res_high_po_1p41 l=12.95",
             "X3 net_1 GND GND sky130_fd_pr__res_high_po_1p41 l=12.95",
             "X4 s1 a b b sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2"]
    assert blocks.resistor_network(lines, "s1", tag="rs") == ["xrs1 0 rs 0 sky130_fd_pr__res_high_po_1p41 l=12.95"]
    assert blocks.resistor_network(lines, "s2", tag="rf") == ["xrf1 rf_1 rf 0 sky130_fd_pr__res_high_po_1p41 l=12.95",
                                                             "xrf2 rf_1 0 0 sky130_fd_pr__res_high_po_1p41 l=12.95"]
    with pytest.raises(blocks.BlockError):
        blocks.resistor_network(lines, "s3")


def test_resistor_network_series_and_parallel():
    lines = [f"xa{index} S1 MID GND sky130_fd_pr__res_high_po_0p69 l=73" for index in range(4)]
    lines += ["xb MID TOP GND sky130_fd_pr__res_high_po_0p69 l=73",
              "xc TOP GND GND sky130_fd_pr__res_high_po_0p69 l=73",
              "xd MID GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5",
              "xe VIN OTHER GND sky130_fd_pr__res_high_po_0p69 l=73"]
    network = blocks.resistor_network(lines, "s1", tag="rs")
    assert len(network) == 6
    assert {line.split()[1] for line in network} == {"rs", "rs_1", "rs_2"}


def test_resistor_network_garbled():
    # units that end on a net with nothing else on it
    lines = [f"xr{index} S1 NC GND sky130_fd_pr__res_high_po_0p69 l=73" for index in range(20)]
    with pytest.raises(blocks.BlockError, match="does not reach"):
        blocks.resistor_network(lines, "s1")
    with pytest.raises(blocks.BlockError, match="no resistor"):
        blocks.resistor_network(lines, "s2")
    with pytest.raises(blocks.BlockError):
        blocks.net_named(lines, "xlimiter.level", "xlimiter_level")


CORE = """
.subckt limiter S1 S2 GND VOUT
""" + "".join(f"xrsense{index} S1 GND GND sky130_fd_pr__res_high_po_0p69 l=35\n" for index in range(1, 21)) \
    + "".join(f"xrfold{index} S2 GND GND sky130_fd_pr__res_high_po_0p69 l=35\n" for index in range(1, 11)) + """\
xrtop VOUT LEVEL GND sky130_fd_pr__res_high_po_0p35 l=10
.ends limiter
.subckt ota OUT GND
xrlag OUT LAG GND sky130_fd_pr__res_high_po_0p35 l=3
xrlag2 LAG LAG2 GND sky130_fd_pr__res_high_po_0p35 l=2
xclag LAG2 GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends ota
.subckt ldo_core VIN GND VOUT
xota DRIVE GND ota
xlimiter S1 S2 GND VOUT limiter
.ends ldo_core
"""

# 1 kOhm per unit of length, so twenty units of l=35 in parallel give 1750 Ohm
STAND_INS = """* plain resistors in place of the kit's
.subckt sky130_fd_pr__res_high_po_0p69 a b body l=1
r1 a b {1000*l}
.ends
.subckt sky130_fd_pr__res_high_po_0p35 a b body l=1
r1 a b {1000*l}
.ends
"""


def test_flatten_names_inner_nets_by_path():
    core = blocks.flatten(CORE, "ldo_core")
    assert "xota.xrlag drive xota.lag gnd sky130_fd_pr__res_high_po_0p35 l=3" in core
    assert "xlimiter.xrtop vout xlimiter.level gnd sky130_fd_pr__res_high_po_0p35 l=10" in core
    assert blocks.net_named(core, "xota.lag", "xota_lag") == "xota.lag"
    with pytest.raises(blocks.BlockError):
        blocks.flatten(CORE.replace("xlimiter S1 S2 GND", "xlimiter S1 S2"), "ldo_core")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_parallel_units_give_the_unit_over_their_count(tmp_path):
    from marfold_model import bench
    header = tmp_path / "stand_ins.spice"
    header.write_text(STAND_INS)
    core = blocks.flatten(CORE, "ldo_core")
    lines = (blocks.resistor_network(core, "s1", tag="rs") + blocks.resistor_network(core, "s2", tag="rf")
             + blocks.resistor_network(core, "xota.lag", "drive", tag="rlag"))
    log = blocks.run(bench.DECKS / "resistors.sp", tmp_path, "resistors", header=header, resistors="\n".join(lines))
    assert blocks.printed(log, "r_s") == pytest.approx(35e3 / 20, rel=1e-6)
    assert blocks.printed(log, "r_f") == pytest.approx(35e3 / 10, rel=1e-6)
    assert blocks.printed(log, "r_lag") == pytest.approx(3e3, rel=1e-6)


def test_subcircuit_missing():
    with pytest.raises(blocks.BlockError):
        blocks.subcircuit(".subckt other A B\nR1 A B 1\n.ends other\n", "ldo_core")


def test_bench_without_environment_prints_no_figure(monkeypatch, capsys):
    from marfold_model import bench
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) != 0
    assert "=" not in capsys.readouterr().out


def test_power_limit_line_and_knee():
    vin = np.array([3.0, 4.0, 5.5])
    level = foldback.power_level(vin, 1.71, 1.0, 750e3, 1e-6, 1.43e6)
    expected = 750e3 * (1e-6 - np.maximum(vin - 2.71, 0) / 1.43e6 / 4)
    assert np.allclose(level, expected)
    limit = foldback.power_limit_current(500, 0.6, 3260, level)
    assert limit[0] == pytest.approx(500 * 0.6 / 3260)
    slope = (limit[2] - limit[1]) / 1.5
    assert slope == pytest.approx(-500 * 750e3 / (4 * 1.43e6 * 3260), rel=1e-9)
