import math

import numpy as np
import pytest

import fit
import ptf
from measure import MeasureError, chain_delay, injection_phase, pulse_phases, response_error_pct

T = 1 / 3.2e9
TEMPS = [-40.0, 42.5, 125.0]
# x = X0 - BAND_STEP band - WORD_STEP word; ln f = LN0 - SLOPE (x - 0.5), each ring and table
X0, BAND_STEP, WORD_STEP = 0.75, 0.02, 0.03 / 4095
SLOPE = {0: 4.0, 1: 4.4, 2: 4.8}


def table(ring, ti):
    shift = 0.0004 if ring == "r" else 0.0
    bands, words = np.arange(16)[:, None], np.arange(4096)[None, :]
    return X0 + shift + 0.001 * ti - BAND_STEP * bands - WORD_STEP * words


def law(ti):
    xs = np.linspace(0.3, 0.8, 4)
    return xs, math.log(3.2e9) - SLOPE[ti] * (xs - 0.5)


def example(**change):
    head = {"corner": "tt", "process": "tt", "vdd": "2.5", "vddl": "1.2", "temp": "27", "seed": "0", "fref_hz": "1e8"}
    x = {r: {ti: table(r, ti) for ti in range(3)} for r in "mr"}
    laws = {r: {ti: law(ti) for ti in range(3)} for r in "mr"}
    points = [(-0.4, 0.1), (-0.1, 0.08), (0.1, -0.05), (0.35, -0.1)]
    scalars = {"pushing_ppm_mv": -3.5, "pull_ppm": 20, "thermal_k": 0.33, "selfheat_k": 11, "prescaler_delay_s": 1.5e-10}
    powerup = [(0.0, 0.0), (5e-6, 0.6), (10e-6, 0.95), (20e-6, 1.0)]
    args = dict(head=head, temps=TEMPS, x=x, law=laws, ptf=points, powerup=powerup, scalars=scalars)
    args.update(change)
    return fit.Fit(**args, comments={"pull_ppm": "stated, not measured"})


# injection readings

def free_edges(start, stop, first, period=T):
    """Edges at first plus whole periods, from start up to (not at) stop."""
    n = np.arange(math.ceil((start - first) / period), math.ceil((stop - first) / period))
    return first + n * period


@pytest.mark.parametrize("phase, gain", [(0.2, 0.1), (-0.3, -0.05), (0.45, 0.2), (-0.1, 0.0)])
def test_injection_phase_known_answer(phase, gain):
    ref = 10e-9
    edge = ref + phase * T
    before = free_edges(6e-9, ref, edge)
    after = free_edges(ref + 2e-9, 14e-9, edge - gain * T)
    got = injection_phase(before, after, ref, T * 1.01)
    assert got == pytest.approx((phase, gain), abs=1e-9)


def test_injection_phase_sign_of_gain():
    # after the pulse the edges come a tenth of a period later: the ring lost phase
    ref = 10e-9
    before = free_edges(6e-9, ref, ref)
    after = free_edges(ref + 2e-9, 14e-9, ref + 0.1 * T)
    assert injection_phase(before, after, ref, T)[1] == pytest.approx(-0.1, abs=1e-9)


def test_injection_phase_averages_scatter():
    rng = np.random.default_rng(3)
    ref = 10e-9
    before = free_edges(6e-9, ref, ref + 0.25 * T)
    after = free_edges(ref + 2e-9, 14e-9, ref + 0.15 * T)
    before = before + rng.normal(0, 0.3e-12, before.size)
    after = after + rng.normal(0, 0.3e-12, after.size)
    phase, gain = injection_phase(before, after, ref, T)
    assert phase == pytest.approx(0.25, abs=0.003)
    assert gain == pytest.approx(0.1, abs=0.003)


def test_injection_phase_garbled():
    ref = 10e-9
    before = free_edges(6e-9, ref, ref)
    after = free_edges(ref + 2e-9, 14e-9, ref)
    with pytest.raises(MeasureError, match="at least 4"):
        injection_phase(before[-2:], after, ref, T)
    with pytest.raises(MeasureError, match="missing"):
        injection_phase(np.delete(before, 3), after, ref, T)
    with pytest.raises(MeasureError, match="either side"):
        injection_phase(after, before, ref, T)
    with pytest.raises(MeasureError, match="within 5 %"):
        injection_phase(before, after, ref, T * 1.1)
    with pytest.raises(MeasureError, match="run at a period"):
        injection_phase(before, after, ref, T * 1.04)
    with pytest.raises(MeasureError, match="non-finite"):
        injection_phase(np.append(before[:-1], np.nan), after, ref, T)


# placing the pulses of the second run

def test_gap_targets_fill_the_widest_gaps():
    assert sorted(ptf.gap_targets([-0.5, 0.0], 2)) == pytest.approx([-0.25, 0.25])
    assert ptf.gap_targets([0.1, 0.2, 0.3], 1) == pytest.approx([-0.3])
    with pytest.raises(MeasureError):
        ptf.gap_targets([], 2)


def test_placed_pulses_land_on_their_targets():
    # a ring whose gain is known exactly: each pulse moves its edges earlier by gain(phase)
    def gain(p):
        return 0.15 * math.sin(-2 * math.pi * p)
    start, targets = 5e-9 + 0.3 * T, [-0.45, 0.2, -0.1, 0.33, 0.0]
    pulses = ptf.placed_pulses(start, T, targets, gain)
    assert np.all(np.diff(pulses) >= ptf.SPACING - 1e-15)
    assert pulses[0] >= ptf.FIRST
    for t, target in zip(pulses, targets):
        edge = start + T * round((t - start) / T)
        assert (edge - t) / T == pytest.approx(target, abs=1e-6)
        start -= gain(target) * T


def test_first_pulses_spread_over_the_period():
    pulses = ptf.first_pulses(8, T)
    assert pulses[0] == ptf.FIRST
    assert np.all(np.diff(pulses) >= ptf.SPACING) and np.all(np.diff(pulses) < ptf.SPACING + 2 * T)
    # a ring the pulses do not move: its phases fall in at least 6 of 8 equal parts of the period
    phases = ((pulses[0] - pulses) / T) % 1
    assert len(set(np.floor(phases * 8).astype(int))) >= 6
    assert ptf.first_pulses(8, T) == pytest.approx(pulses, abs=0)


def test_periodic_gain_wraps():
    gain = ptf.periodic_gain([(-0.4, 0.1), (0.4, -0.1)])
    assert gain(0.45) == pytest.approx(-0.05)
    assert gain(-0.45) == pytest.approx(0.05)
    assert gain(0.0) == pytest.approx(0.0)


# the fit file

def test_fit_round_trip(tmp_path):
    written = example()
    path = str(tmp_path / "model.fit")
    written.write(path)
    text = open(path).read()
    assert "# stated, not measured" in text
    read = fit.Fit.read(path)
    assert read.head == written.head
    assert read.temps == written.temps
    for r in "mr":
        for ti in range(3):
            assert read.x[r][ti] == pytest.approx(written.x[r][ti], rel=1e-9)
            assert read.law[r][ti][1] == pytest.approx(written.law[r][ti][1], rel=1e-9)
    assert np.array(read.ptf) == pytest.approx(np.array(written.ptf))
    assert np.array(read.powerup) == pytest.approx(np.array(written.powerup))
    assert read.scalars == pytest.approx(written.scalars)


@pytest.mark.parametrize("edit, message", [
    (lambda s: s.replace("thermal_k", "thermal_kelvin"), "unknown key"),
    (lambda s: "\n".join(l for l in s.split("\n") if not l.startswith("xtable r 2 7 ")), "no xtable"),
    (lambda s: "\n".join(l for l in s.split("\n") if not l.startswith("ring m 1 ")), "no ring law"),
    (lambda s: "\n".join(l for l in s.split("\n") if not l.startswith("prescaler_delay_s")), "prescaler_delay_s"),
    (lambda s: s.replace("temps -40 42.5 125", "temps 125 42.5 -40"), "ascending"),
    (lambda s: s.replace("ptf -0.100000 0.080000", "ptf -0.100000 eighty"), "garbled"),
    (lambda s: s.replace("ptf 0.350000", "ptf -0.450000"), "ascend"),
    (lambda s: s.replace("pull_ppm 20", "pull_ppm 20 30"), "one value"),
    (lambda s: "\n".join(l for l in s.split("\n") if not l.startswith("dac_powerup")), "power-up has 0 points"),
    (lambda s: s.replace("dac_powerup 1.000000e-05", "dac_powerup 1.000000e-06"), "ascend from the enable"),
    (lambda s: s.replace("dac_powerup 1.000000e-05 0.95000000", "dac_powerup 1.000000e-05 9.5"), "outside -0.5..4"),
    (lambda s: s.replace("dac_powerup 1.000000e-05 0.95000000", "dac_powerup 1.000000e-05"), "a time and a share"),
])
def test_fit_garbled(tmp_path, edit, message):
    path = str(tmp_path / "model.fit")
    example().write(path)
    with open(path) as handle:
        text = edit(handle.read())
    with open(path, "w") as handle:
        handle.write(text)
    with pytest.raises(MeasureError, match=message):
        fit.Fit.read(path)


def test_fit_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        fit.Fit.read(str(tmp_path / "none.fit"))


def test_fit_refuses_two_temperatures():
    with pytest.raises(MeasureError, match="three or more"):
        example(temps=TEMPS[:2])


# temperature interpolation

def test_at_temperature_known_answer():
    # a quadratic in temperature comes back exactly, between the tables and a little beyond
    def value(t):
        return np.array([1.0 + 0.01 * t, 2.0 - 0.003 * t + 4e-5 * t * t])
    tables = [value(t) for t in TEMPS]
    for temp in (-40.0, 1.25, 27.0, 83.75, 125.0, 136.0):
        assert fit.at_temperature(TEMPS, tables, temp) == pytest.approx(value(temp), rel=1e-12)
    assert fit.temperature_weights(TEMPS, 42.5) == pytest.approx([0, 1, 0], abs=1e-12)
    # midway between the lower two tables the quadratic's weights are 3/8, 3/4, -1/8
    assert fit.temperature_weights(TEMPS, 1.25) == pytest.approx([0.375, 0.75, -0.125], abs=1e-12)
    assert fit.temperature_weights(TEMPS, 83.75) == pytest.approx([-0.125, 0.75, 0.375], abs=1e-12)


def test_at_temperature_refuses():
    tables = [np.zeros(2)] * 3
    with pytest.raises(MeasureError, match="outside"):
        fit.at_temperature(TEMPS, tables, 150)
    with pytest.raises(MeasureError, match="outside"):
        fit.at_temperature(TEMPS, tables, -65)
    with pytest.raises(MeasureError, match="ascending"):
        fit.at_temperature(TEMPS[::-1], tables, 27)
    with pytest.raises(MeasureError, match="tables for"):
        fit.at_temperature(TEMPS, tables[:2], 27)
    with pytest.raises(MeasureError, match="non-finite"):
        fit.at_temperature(TEMPS, tables, float("nan"))


def test_offset_and_gain_known_answer():
    measured = example()
    # the replica's split sits 0.0004 higher: its word for one frequency is 0.0004 / WORD_STEP higher
    assert fit.offset_lsb(measured, 27.0, 3.2e9) == pytest.approx(-0.0004 / WORD_STEP, rel=1e-3)
    swapped = example(x={"m": measured.x["r"], "r": measured.x["m"]})
    assert fit.offset_lsb(swapped, 27.0, 3.2e9) == pytest.approx(0.0004 / WORD_STEP, rel=1e-3)
    # fine gain SLOPE x WORD_STEP: 4.0 to 4.8 over the tables, (4.8 - 4.0) / 4.4
    assert fit.gain_change(measured, 3.2e9) == pytest.approx(0.8 / 4.4, rel=1e-3)
    flipped = example(law={r: {ti: law(2 - ti) for ti in range(3)} for r in "mr"})
    assert fit.gain_change(flipped, 3.2e9) == pytest.approx(0.8 / 4.4, rel=1e-3)


def test_model_figures():
    got = fit.model_figures("# note\nresidual_pct = 0.031\nlock_losses = 0\ntrace_digest = 9371bbc2\n")
    assert got == {"residual_pct": 0.031, "lock_losses": 0, "trace_digest": "9371bbc2"}
    assert fit.figure(got, "residual_pct") == 0.031
    with pytest.raises(MeasureError, match="no number"):
        fit.figure(got, "trace_digest")
    with pytest.raises(MeasureError, match="printed no headroom_lsb"):
        fit.figure(got, "headroom_lsb")
    with pytest.raises(MeasureError, match="no figure"):
        fit.model_figures("calibrated\n")


# the prescaler's delay

def test_chain_delay_known_answer():
    ring = np.arange(0, 20e-9, T / 2)
    stage1 = ring[3::2] + 60e-12
    stage2 = stage1[1::2] + 80e-12
    out = stage2[5] + 150e-12
    assert chain_delay([ring, stage1, stage2], out) == pytest.approx(290e-12, abs=1e-15)
    with pytest.raises(MeasureError, match="no crossing"):
        chain_delay([ring[ring > out], stage1, stage2], out)


# the model against the transistor run

def decay(beta, start, count):
    """Edge phases of a linear injection lock after a phase step: each pulse takes beta of the error."""
    return start * (1 - beta) ** np.arange(count)


def code_response(beta, static, count):
    return static * (1 - (1 - beta) ** np.arange(1, count + 1))


@pytest.mark.parametrize("beta", [0.5, 0.8, 1.0, 1.3])
def test_response_error_catches_half_and_double_strength(beta):
    step = 78e-12
    tran = decay(beta, step, 35)
    assert response_error_pct(tran, decay(beta, step, 35), 0.0, 0.0, step) == pytest.approx(0.0, abs=1e-9)
    for factor in (0.5, 2.0):
        if beta * factor < 2:
            assert response_error_pct(tran, decay(beta * factor, step, 35), 0.0, 0.0, step) > 20
    # a fine-code step: the static shift scales as 1/strength in the linear part
    tran = code_response(beta, 16e-12, 6)
    for factor in (0.5, 2.0):
        if beta * factor < 2:
            model = code_response(beta * factor, 16e-12 / factor, 6)
            assert response_error_pct(tran, model, 0.0, 0.0, tran[-1]) > 20


def test_response_error_known_answer_both_orders():
    tran = np.array([10.0, 5.0, 2.0, 1.0, 0.0])
    model = np.array([10.0, 4.0, 2.0, 1.0, 0.0])
    assert response_error_pct(tran, model, 0.0, 0.0, 10.0) == pytest.approx(10.0)
    assert response_error_pct(tran[::-1], model[::-1], 0.0, 0.0, 10.0) == pytest.approx(10.0)
    # each run from its own base: a model locked 3 ps away reads no error for that alone
    assert response_error_pct(tran + 3.0, model + 3.0 + 2.0, 3.0, 5.0, 10.0) == pytest.approx(10.0)


def test_response_error_garbled():
    with pytest.raises(MeasureError, match="one for one"):
        response_error_pct([1.0, 2.0], [1.0, 2.0, 3.0], 0.0, 0.0, 1.0)
    with pytest.raises(MeasureError, match="step of zero"):
        response_error_pct([1.0, 2.0], [1.0, 2.0], 0.0, 0.0, 0.0)
    with pytest.raises(MeasureError, match="non-finite"):
        response_error_pct([1.0, np.nan], [1.0, 2.0], 0.0, 0.0, 1.0)



def test_pulse_phases_known_answer():
    # a ring that each pulse moves 0.1 period earlier; its edge phase before each pulse
    pulses = 12e-9 + np.arange(5) * 10e-9
    first, rising = 0.3 * T, []
    for k in range(6):
        begin = 8e-9 if k == 0 else pulses[k - 1]
        end = pulses[k] if k < 5 else 60e-9
        rising.append(free_edges(begin, end, first))
        if k < 5:
            first -= 0.1 * T
    rising = np.concatenate(rising)
    got = pulse_phases(rising, pulses, T * 1.01, 8e-9, 2e-9)
    expect = []
    for k, t in enumerate(pulses):
        edge = 0.3 * T - 0.1 * T * k
        expect.append(((edge - t) / T + 0.5) % 1 - 0.5)
    assert got == pytest.approx(expect, abs=1e-9)


def test_pulse_phases_garbled():
    rising = free_edges(0, 60e-9, 0.0)
    with pytest.raises(MeasureError, match="ascend"):
        pulse_phases(rising, [22e-9, 12e-9], T, 8e-9, 2e-9)
    with pytest.raises(MeasureError, match="at least 4"):
        pulse_phases(rising, [12e-9, 12.5e-9 + 2e-9], T, 11.9e-9, 1.9e-9)
    with pytest.raises(MeasureError, match="missing"):
        pulse_phases(np.delete(rising, 30), [12e-9], T, 8e-9, 2e-9)


def test_merged_points():
    points = [(0.3, -0.2), (0.1, 0.3), (0.1005, 0.31), (-0.2, 0.0), (0.1012, 0.32)]
    assert np.array(ptf.merged(points)) == pytest.approx(np.array([(-0.2, 0.0), (0.10057, 0.31), (0.3, -0.2)]), abs=1e-5)
    assert np.array(ptf.merged(points[::-1])) == pytest.approx(np.array(ptf.merged(points)))


def dac_log(model, offset=None, pushing=True):
    """A DAC tables log of a made-up DAC: ilat = I (0.62 - 0.02 band - 7e-6 g(band) word) with the
    fine full scale's share g quadratic in the band, and isig = I - ilat, I = 0.2 mA; offset
    moves ilat and isig apart at one code of the checked table."""
    total = 2e-4
    ib = "".join(f"i({n}) = 2.5e-05\n" for n in ("vbm", "vbr", "vbx", "vbp", "vbo"))
    cur = "i(vsm) = -1e-4\ni(vlm) = -1e-4\ni(vsr) = -1e-4\ni(vlr) = -1e-4\n"

    def share(band):
        return 1 + 0.01 * (band - 8) - 0.001 * (band - 8) ** 2

    text = ""
    for ti in range(3):
        text += f"table {ti}\n{ib}"
        for k, (band, word) in enumerate(model.table_ops(ti == model.CHECKED)):
            lat = total * (0.62 - 0.02 * band - 7e-6 * share(band) * word)
            if offset and ti == model.CHECKED and (band, word) == offset[0]:
                lat += offset[1]
            text += f"kidx {k}\n" + "".join(f"i({n}) = {-lat if n[1] == 'l' else lat - total:.12e}\n"
                                            for n in ("vsm", "vlm", "vsr", "vlr"))
    if pushing:
        text += f"pushing up\n{cur}{ib}pushing down\n{cur}{ib}"
    return text, share


def test_read_tables_known_answer_and_garbled():
    import model
    text, share = dac_log(model)
    tables, checks, push = model.read_tables(text)
    assert tables[2].x["m"][8, 0] == pytest.approx(0.62 - 0.16, rel=1e-9)
    assert tables[1].x["r"][15, 4095] == pytest.approx(0.62 - 0.30 - 7e-6 * share(15) * 4095, rel=1e-9)
    # bands 4 and 11 at full scale are filled in from bands 0, 8 and 15
    assert tables[0].x["m"][4, 4095] == pytest.approx(0.62 - 0.08 - 7e-6 * share(4) * 4095, rel=1e-9)
    assert tables[2].x["r"][11, 4095] == pytest.approx(0.62 - 0.22 - 7e-6 * share(11) * 4095, rel=1e-9)
    assert checks["band_err_lsb"] == pytest.approx(0, abs=1e-6)
    assert checks["dc_err_lsb"] == pytest.approx(0, abs=1e-6)
    assert push["up"][0] == pytest.approx((1e-4,) * 4)
    with pytest.raises(MeasureError, match="no table 0"):
        model.read_tables(text.replace("table 0", "tabel 0"))
    with pytest.raises(MeasureError, match="operating points"):
        model.read_tables(text.replace("kidx 30\n", "", 1))
    with pytest.raises(MeasureError, match="pushing down"):
        model.read_tables(text[:text.index("pushing down")])


def test_read_tables_band_check_and_no_pushing():
    import model
    # 3 LSB of the split (7e-6 of it a word) moved at band 12's full scale
    text, _ = dac_log(model, offset=((12, 4095), 3 * 7e-6 * 2e-4), pushing=False)
    tables, checks, push = model.read_tables(text, pushing=False)
    assert tables[1].lsb == pytest.approx(7e-6, rel=1e-9)
    assert checks["band_err_lsb"] == pytest.approx(3, rel=1e-6)
    assert push == {}
    with pytest.raises(MeasureError, match="pushing up"):
        model.read_tables(text)


def test_band_full_scale_quadratic_either_way():
    import model
    # a step 1 + 0.002 band^2 over word 0's current at bands 0, 8 and 15 gives band 4's exactly
    cur = {}
    for band in range(16):
        cur[(band, 0)] = (10.0 + band, 20.0 - band, 30.0, 40.0)
        step = 1 + 0.002 * band ** 2
        cur[(band, 4095)] = (10.0 + band + step, 20.0 - band - step, 30.0 + 2 * step, 40.0 - 2 * step)
    got = model.band_full_scale(cur, 4)
    assert got == pytest.approx((14 + 1.032, 16 - 1.032, 30 + 2.064, 40 - 2.064), rel=1e-12)
    del cur[(15, 4095)]
    with pytest.raises(MeasureError, match="band 15"):
        model.band_full_scale(cur, 4)


def test_fine_gain_is_not_one_word_step():
    # bit 1 of the main's word carries 30 % more than its share: one word either side of 1817
    # reads that bit's step, 32 words either side the mean slope
    measured = example()
    words = np.arange(4096)
    for ti in range(3):
        measured.x["m"][ti] = measured.x["m"][ti] - 0.6 * WORD_STEP * ((words >> 1) & 1)
    slope = SLOPE[1] * WORD_STEP
    assert fit.fine_gain(measured, "m", 1, 9, 1817) == pytest.approx(slope, rel=0.01)
    assert fit.fine_gain(measured, "m", 1, 9, 1817, span=1) == pytest.approx(1.3 * slope, rel=0.01)
