import math

import pytest

from tools import trim_tables


def test_committed_include_is_what_the_generator_writes():
    assert trim_tables.main(["--check"]) == 0


def test_sign_correlation_of_white_signs_is_one():
    assert trim_tables.sign_correlation(0.999999) == pytest.approx(1.0, abs=1e-5)


def test_sign_correlation_of_a_slow_pole():
    # signs of a first-order process with pole 0.5: 1 + 2 * sum(2/pi asin(0.5^j))
    expected = 1.0 + 2.0 * sum(2.0 / math.pi * math.asin(0.5 ** lag) for lag in range(1, 60))
    assert trim_tables.sign_correlation(0.5) == pytest.approx(expected, rel=1e-9)


def test_residual_variance_of_a_line_is_zero_and_of_an_alternation_is_known():
    assert trim_tables.residual_variance([3.0 + 0.25 * i for i in range(64)]) == pytest.approx(0.0, abs=1e-12)
    # +-1 alternation over 4 samples: the fitted line takes 0.4 of a slope, residual 0.8
    assert trim_tables.residual_variance([-1.0, 1.0, -1.0, 1.0]) == pytest.approx(0.8, rel=1e-9)


def test_simulated_tau_c_agrees_with_the_proportional_path_alone():
    table = trim_tables.tables()
    for code in range(8):
        closed = trim_tables.sign_correlation(0.6 * 0.233 * 1.0545 ** code)
        assert 0.97 * closed < table["tau_c"][code] < 1.03 * closed
        assert 0.97 * closed < table["tau_c_trimmed"][code] < 1.03 * closed
    assert all(high < low for low, high in zip(table["tau_c"], table["tau_c"][1:]))


def test_sigma_e_over_period_jitter_at_both_operating_points():
    # the proportional path alone gives 1 / sqrt(gp (2 - gp)); the integral path at k = -5 adds to
    # it, trimmed to zeta = 2.38 it leaves it nearly as it is
    table = trim_tables.tables()
    preset = trim_tables.simulate(0.6 * 0.233)[1]
    for code in (0, 7):
        gp = 0.6 * 0.233 * 1.0545 ** code
        alone = 1.0 / math.sqrt(gp * (2.0 - gp))
        first = preset / table["refer"][code]
        trimmed = preset / table["trimmed_refer"][code]
        assert 1.05 * alone < first < 1.15 * alone
        assert trimmed == pytest.approx(alone, rel=0.03)


def test_simulated_tau_c_is_reproducible_and_seeded():
    short = dict(cycles=16384)
    assert trim_tables.tau_c(0.15, **short) == trim_tables.tau_c(0.15, **short)
    assert trim_tables.tau_c(0.15, seed=2, **short) != trim_tables.tau_c(0.15, **short)


@pytest.mark.parametrize("gp", [0.0, 1.0, -0.2, 1.5])
def test_gains_outside_the_unit_interval_are_refused(gp):
    with pytest.raises(ValueError):
        trim_tables.sign_correlation(gp)
    with pytest.raises(ValueError):
        trim_tables.tau_c(gp)


def test_sigma_scale_inverts_the_variance_formula():
    table = trim_tables.tables()
    sigma = 1.5e-12
    gp = 0.6 * 0.233
    j = table["tau_c"][0] * 2200.0 * sigma / (2.0 * math.sqrt(2.0 / math.pi) * 4e-9)
    assert j * 256 * table["sigma_scale"][0] == pytest.approx(1500.0, rel=1e-9)


def test_limits_rise_with_the_code_and_lie_inside_the_range():
    table = trim_tables.tables()
    limits = table["limits"]
    assert all(low < high for low, high in zip(limits, limits[1:]))
    assert table["sigma_low"] < limits[0] and limits[-1] < table["sigma_high"]


def test_k_gain_meets_zeta_of_two():
    table = trim_tables.tables()
    sigma = 1.5e-12
    for code in (0, 7):
        beta = 0.233 * 1.0545 ** code
        gp = 0.6 * beta
        sigma_code = sigma / table["trimmed_refer"][code]
        step = table["k_gain"][code] * sigma * 1e15
        delta_e = 4e-9 * step / (beta * 2200.0)
        zeta = 0.5 * math.sqrt(gp * sigma_code / (math.sqrt(2.0 / math.pi) * delta_e))
        assert zeta == pytest.approx(2.0, rel=1e-9)


def test_wider_dac_halves_the_gain():
    # twice Ceq halves the shift a cycle and LSB, so the same zeta allows twice the step
    assert trim_tables.tables(ceq=4400.0)["k_gain"][3] == pytest.approx(2 * trim_tables.tables()["k_gain"][3],
                                                                       rel=0.1)


@pytest.mark.parametrize("gamma, ceq", [(0.0, 2200.0), (0.6, 0.0), (-1.0, 2200.0)])
def test_bad_inputs_fail(gamma, ceq):
    with pytest.raises(ValueError):
        trim_tables.tables(gamma, ceq)


def test_check_fails_on_a_changed_include(tmp_path):
    changed = tmp_path / "trim_tables.svh"
    text = trim_tables.render(trim_tables.tables())
    changed.write_text(text.replace("return 20'd", "return 20'd1", 1))
    assert trim_tables.main(["--check", "--output", str(changed)]) == 1
    assert trim_tables.main(["--check", "--output", str(tmp_path / "missing.svh")]) == 1


def corner_file(path, gamma=0.55, span=0.45, betas=(0.2, 0.21, 0.22, 0.23, 0.24, 0.25, 0.26, 0.27), kicks=None):
    from model.loop import Parameters, RingLaw
    ictl = [1.5e-3 * (1 + span * (code - 512) / 1024) for code in range(1024)]
    laws = {band: RingLaw(ictl[512], (math.log(4e9 * 1.07 ** (3 - band)), gamma, 0.0)) for band in range(16)}
    pump = {code: (value * 1.02, value * 0.98) for code, value in enumerate(betas)}
    Parameters("tt", 4e-9, 16, ictl, laws, pump, kicks=kicks).save(path, "a test")
    return path


def test_measured_gamma_ceq_and_beta_of_a_corner_file(tmp_path):
    path = corner_file(tmp_path / "tt.json")
    gamma, ceq, betas = trim_tables.measured([path])
    assert gamma == pytest.approx(0.55, rel=1e-9)
    # a straight DAC: Ceq = Ictl / LSB at each lock code, 1024 / 0.45 at mid-code
    assert 1024 / 0.45 * 0.9 < ceq < 1024 / 0.45 * 1.1
    assert betas == pytest.approx((0.2, 0.21, 0.22, 0.23, 0.24, 0.25, 0.26, 0.27), rel=1e-9)
    twice = trim_tables.measured([path, corner_file(tmp_path / "ss.json", gamma=0.44, span=0.9)])
    assert twice[0] == pytest.approx(math.sqrt(0.55 * 0.44), rel=1e-9)
    assert twice[1] == pytest.approx(ceq / math.sqrt(2), rel=0.02)


def test_missing_or_garbled_corner_file_fails(tmp_path):
    with pytest.raises(ValueError):
        trim_tables.measured([tmp_path / "missing.json"])
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"generated": "x", "corner": "tt"}')
    with pytest.raises(ValueError):
        trim_tables.measured([garbled])


def test_pump_beta_enters_the_scale_against_the_design_beta():
    # J is formed with the design beta, so a pump 10% stronger at every code reads J 10% high for the
    # same sigma_e and tau_c, and sigma_scale times tau_c must fall by the same factor
    plain = trim_tables.tables(0.6, 2200.0)
    stronger = trim_tables.tables(0.6 / 1.1, 2200.0, tuple(value * 1.1 for value in trim_tables.NOMINAL))
    for code in (0, 7):
        assert stronger["sigma_scale"][code] * stronger["tau_c"][code] == pytest.approx(
            plain["sigma_scale"][code] * plain["tau_c"][code] / 1.1, rel=1e-9)


def test_beta_that_falls_with_the_code_is_refused():
    with pytest.raises(ValueError):
        trim_tables.tables(0.6, 2200.0, tuple(reversed(trim_tables.NOMINAL)))


def test_ceq_is_taken_on_the_local_step_with_the_kicks_folded_in(tmp_path):
    from model.fit import search_band
    from model.loop import KICK_KINDS, Parameters
    # every change carries 0.25 LSB of charge each way, so the sigma-delta's step is 1.5 LSB below half a code
    # and 0.5 above
    lsb = 1.5e-3 * 0.45 / 1024
    charge = 0.25 * 4e-9 * lsb
    path = corner_file(tmp_path / "tt.json", kicks={kind: (charge, charge) for kind in KICK_KINDS})
    parameters = Parameters.load(path)
    middles = [parameters.frequency(band, 512) for band in range(16)]
    expected = []
    for ratio in trim_tables.RATIOS:
        code = parameters.lock_code(search_band(middles, ratio / 4e-9), ratio)
        factor = 1.5 if code - math.floor(code) < 0.5 else 0.5
        expected.append(parameters.current(round(code)) / (factor * lsb))
    assert {1.5, 0.5} == {1.5 if code - math.floor(code) < 0.5 else 0.5 for code in
                          (parameters.lock_code(search_band(middles, ratio / 4e-9), ratio)
                           for ratio in trim_tables.RATIOS)}
    assert trim_tables.measured([path])[1] == pytest.approx(sum(expected) / len(expected), rel=1e-6)
