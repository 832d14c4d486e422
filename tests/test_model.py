# ------------------------------------------------------------------------------
# test_model.py  Known answers of the error model and its bench
# ------------------------------------------------------------------------------
import dataclasses
import json

import numpy as np
import pytest

from alctac import model, model_bench, model_mc, trim
from alctac.figures import ReadingError

LSB_V = 6.25e-3
CINT = 640e-15
SIGNAL_A = 200e-6


def ideal_die(**changes):
    """A die whose code is exactly 128 + T / 20 ps: 200 uA on 640 fF at 6.25 mV per code."""
    # 200 uA * 20 ps / 640 fF = 6.25 mV, one code
    fields = dict(
        i_plus=SIGNAL_A, i_minus=-SIGNAL_A, i_static=0.0, i_init=0.0, loop_share=1.0, loop_share_minus=1.0,
        q_edge=0.0, q_inject=0.0, va=0.2, gap_ns=0.7, skew_ns=0.0, window_codes=(4, 28), window_ns=(6.0, 8.0),
        cint_codes=(4, 16, 28), cint_values=tuple(CINT * model.nominal_cint(code) / model.nominal_cint(16) for code in (4, 16, 28)),
        leak_per_ns=0.0, hold_ns=50.0,
        v_offset=0.0, weights=tuple(LSB_V * 2 ** bit for bit in range(8)),
        offset_weights=tuple(LSB_V * 2 ** bit for bit in range(model.OFFSET_BITS)), sample_gain=1.0, sample_offset=0.0, threshold=0.0)
    fields.update(changes)
    return model.Die(**fields)


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------
def test_ideal_die_codes():
    die = ideal_die()
    assert list(die.codes(np.array([-2.39, -0.001, 0.001, 0.021, 2.001, 2.39]), 16, 0)) == [8, 127, 128, 129, 228, 247]


def test_ideal_die_clips_and_rises_with_ls_later():
    die = ideal_die()
    assert list(die.codes(np.array([-5.0, 5.0]), 16, 0)) == [0, 255]


def test_offset_trim_moves_one_code_per_unit():
    die = ideal_die()
    assert list(die.codes(np.array([0.01]), 16, 3)) == [131]
    assert list(die.codes(np.array([0.01]), 16, -16)) == [112]


def test_ideal_die_has_no_inl_or_dnl():
    inl, dnl, lsb = model.inl_dnl(ideal_die(), 16, 0)
    assert inl < 0.01 and dnl < 0.02
    assert lsb == pytest.approx(20.0, abs=0.01)


def test_larger_cint_gives_larger_lsb():
    _, _, lsb = model.inl_dnl(ideal_die(), 20, 0)
    assert lsb == pytest.approx(20.0 * model.nominal_cint(20) / model.nominal_cint(16), rel=1e-3)


def test_asymmetry_gives_its_known_inl():
    # 2 % more current for T >= 0: slopes 1.02 and 1 per LSB. The transitions
    # form a V against the best fit whose largest residual follows below.
    die = ideal_die(i_plus=1.02 * SIGNAL_A)
    inl, _, _ = model.inl_dnl(die, 16, 0)
    ks = np.arange(9, 249)
    times = np.where(ks >= 128, (ks - 128) / 1.02, ks - 128.0)
    slope, offset = np.polyfit(ks, times, 1)
    expected = np.max(np.abs(times - offset - slope * ks)) / slope
    assert inl == pytest.approx(expected, abs=0.02)
    assert 0.5 < inl < 1.0


def test_msb_error_gives_its_known_inl():
    # Bit 7 short by 2 codes: codes 126 and 127 never appear (DNL -1), and
    # the best-fit line through a step of 2 leaves about 1 LSB on each side.
    weights = list(ideal_die().weights)
    weights[7] -= 2 * LSB_V
    inl, dnl, _ = model.inl_dnl(ideal_die(weights=tuple(weights)), 16, 0)
    assert inl == pytest.approx(1.0, abs=0.05)
    assert dnl == pytest.approx(1.0, abs=0.05)


def test_cdac_bit_one_unit_short_gives_its_known_dnl():
    # d3 is one top-plate unit (8 codes). One eighth short is one code short:
    # each time d3 switches on the transfer steps back one code, so a code
    # is missing (DNL -1) next to one twice as wide.
    weights = list(ideal_die().weights)
    weights[3] -= LSB_V
    _, dnl, _ = model.inl_dnl(ideal_die(weights=tuple(weights)), 16, 0)
    assert dnl == pytest.approx(1.0, abs=0.05)


def test_static_current_is_an_offset_not_a_gain():
    # 0.2 % of the signal current over an 8 ns window is 0.8 codes at 20 ps
    die = ideal_die(i_static=0.002 * SIGNAL_A, i_plus=SIGNAL_A * 1.002, i_minus=-SIGNAL_A * 0.998, window_ns=(8.7, 8.7 + 1e-9))
    shift = die.analog_code(0.0, 16, 0) - ideal_die().analog_code(0.0, 16, 0)
    assert shift == pytest.approx(0.002 * 8.0 / 0.02, rel=0.01)


def test_production_trim_on_a_slow_die():
    # Cint 10 % short of nominal: the trim must pick a larger code
    die = ideal_die(cint_values=tuple(0.9 * CINT * model.nominal_cint(code) / model.nominal_cint(16) for code in (4, 16, 28)))
    result = trim.run(model.ModelTester(die))
    assert result.trim_cint > 16
    assert abs(result.trimmed_lsb_ps - 20.0) < 0.6


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------
def test_agreement_picks_the_worse_in_both_orders():
    assert model.agreement([27, 228], [26, 231]) == 3
    assert model.agreement([26, 231], [27, 228]) == 3
    assert model.agreement([30, 228], [26, 229]) == 4


@pytest.mark.parametrize("model_codes, transistor_codes", [([27], [26, 228]), ([], []), ([27, 300], [27, 228]), ([27.5, 228], [27, 228]), ([True, 228], [1, 228])])
def test_agreement_rejects_bad_codes(model_codes, transistor_codes):
    with pytest.raises(ReadingError):
        model.agreement(model_codes, transistor_codes)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
def test_parameters_round_trip():
    die = ideal_die()
    assert model.load_die(die.to_json()) == die


@pytest.mark.parametrize("change", [
    lambda fields: fields.pop("cint_values"),
    lambda fields: fields.update(cint_values=["640f", 1e-12, 2e-12]),
    lambda fields: fields.update(cint_values=None),
    lambda fields: fields.update(cint_codes=[16, 4, 28]),
    lambda fields: fields.update(weights=[1e-3] * 7),
    lambda fields: fields.update(weights=[float("nan")] * 8),
    lambda fields: fields.update(i_plus=-1e-4),
    lambda fields: fields.update(colour="red"),
])
def test_garbled_parameters_fail(change):
    fields = json.loads(ideal_die().to_json())
    change(fields)
    with pytest.raises(ReadingError):
        model.load_die(json.dumps(fields))


def test_parameters_that_are_not_json_fail():
    with pytest.raises(ReadingError):
        model.load_die("c_ref = 640f")


# ------------------------------------------------------------------------------
# Bench readings
# ------------------------------------------------------------------------------
def test_figures_of_a_log():
    log = "Note: something\nq_plus = 3.84e-13\nv_plus = 0.583126\nq_plus = 3.85e-13\nx=abc\n"
    assert model_bench.read_figures(log) == {"q_plus": 3.85e-13, "v_plus": 0.583126}


def test_missing_figure_fails():
    with pytest.raises(ReadingError):
        model_bench.need({"q_plus": 1.0}, "q_plus", "q_minus")


def test_cdac_weights_from_top_plate_levels():
    # d7 falls first (+0.8 V), then each bit rises (-w), then the offset MSB
    # falls and the offset bits below it rise
    weights = [LSB_V * 2 ** bit for bit in range(8)]
    offsets = [LSB_V * 2 ** bit * (1 - 0.01 * bit) for bit in range(model.OFFSET_BITS)]
    levels = [0.0, weights[7]]
    for bit in range(6, -1, -1):
        levels.append(levels[-1] - weights[bit])
    levels.append(levels[-1] + offsets[-1])
    for bit in range(model.OFFSET_BITS - 2, -1, -1):
        levels.append(levels[-1] - offsets[bit])
    levels.append(0.4 * 1.01)
    figures = {f"top_{index:02d}": value for index, value in enumerate(levels)}
    bits, units, gain, offset = model_bench.cdac_weights(figures)
    assert bits == pytest.approx(weights)
    assert units == pytest.approx(offsets)
    assert gain == pytest.approx(1.01)


def test_unreadable_simulation_output_fails():
    figures = {f"top_{index:02d}": 0.1 for index in range(14)}
    with pytest.raises(ReadingError):
        model_bench.cdac_weights(figures)


def test_capacitor_listing():
    netlist = ".subckt cdac a b\nxc1 topp botpd0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2\ncw topp vss 5f\n.ends cdac\n"
    capacitors = model_bench.netlist_capacitors(netlist, "cdac")
    log = ("     device      c.xc1_d0.c1\n      model    C\ncapacitance   9.25e-15\n")
    values = model_bench.read_capacitors(log, capacitors, 1)
    assert values[0] == pytest.approx({"xc1": 9.25e-15, "cw": 5e-15})
    with pytest.raises(ReadingError):
        model_bench.read_capacitors("garbled\n", capacitors, 1)
    with pytest.raises(ReadingError):
        model_bench.netlist_capacitors(".subckt other a\n.ends\n", "cdac")


def test_bridge_unit_weighs_an_eighth_of_a_top_unit():
    unit = 1.0
    capacitors = [("xtop", "topp", "botpd3", None, ""), ("xbridge", "bridgep", "topp", None, ""),
                  ("xlsb", "bridgep", "botpd0", None, ""), ("xfill", "bridgep", "vss", None, "")]
    values = {"xtop": unit, "xbridge": 6 * unit, "xlsb": unit, "xfill": 41 * unit}
    coupling, _ = model_bench.side_weights(values, capacitors, "p")
    assert coupling["d0"] / coupling["d3"] == pytest.approx(1 / 8, rel=1e-9)


def test_deck_text_drops_leaf_includes_and_sets_params(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "deck.sp").write_text("* title\n.include ../circuits/cdac.sp\n.include ../circuits/integrator.sp\n"
                                                  ".param vcm = 0.9\nv1 a 0 {vcm}\n.end\n")
    text = model_bench.deck_text("deck.sp", "/h.spice", "/n.spice", 1.8, 27, root=tmp_path, params={"vcm": 0.83})
    lines = text.split("\n")
    assert lines[:5] == ["* title", '.include "/h.spice"', ".temp 27", ".param vdd=1.8", '.include "/n.spice"']
    assert ".param vcm = 0.83" in lines and ".param vcm = 0.9" not in lines
    assert not any("cdac.sp" in line for line in lines)
    assert any(line.endswith('integrator.sp"') for line in lines)
    with pytest.raises(ReadingError):
        model_bench.deck_text("deck.sp", "/h.spice", "/n.spice", root=tmp_path, params={"vref": 1.2})


def test_seeded_header():
    from alctac import model_mc
    header = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp 27\n"
    seeded = model_mc.seeded_header(header, 7)
    assert ".param MC_MM_SWITCH=1" in seeded and ".option seed=7 reltol=1e-4" in seeded
    with pytest.raises(ReadingError):
        model_mc.seeded_header("* tt\n.option seed=1\n", 7)


def test_cint_between_and_beyond_the_simulated_codes():
    # 600 fF at code 4 and 700 fF at code 28, linear in the nominal Cint
    die = ideal_die(cint_codes=(4, 28), cint_values=(600e-15, 700e-15))
    middle = model.nominal_cint(16)
    expected = 600e-15 + 100e-15 * (middle - model.nominal_cint(4)) / (model.nominal_cint(28) - model.nominal_cint(4))
    assert die.cint(16) == pytest.approx(expected, rel=1e-9)
    beyond = 600e-15 + 100e-15 * (model.nominal_cint(31) - model.nominal_cint(4)) / (model.nominal_cint(28) - model.nominal_cint(4))
    assert die.cint(31) == pytest.approx(beyond, rel=1e-9)
    assert die.cint(0) < 600e-15


def test_monte_carlo_of_an_ideal_die(tmp_path):
    from alctac import model_mc
    (tmp_path / "die_corner.json").write_text(ideal_die().to_json())
    figures = model_mc.run(tmp_path, front_sigma=0.0, comparator_sigma=0.0, dies=20)
    assert figures["yield_pct"] == 100.0 and figures["rejected"] == 0
    assert figures["precision_lsb"][1] < 1e-9
    assert abs(figures["offset_mean_lsb"]) < 1.5


def test_monte_carlo_offsets_spread_and_clip(tmp_path):
    # a 40 LSB offset sigma at the held output exceeds the offset trim on many dies
    from alctac import model_mc
    (tmp_path / "die_corner.json").write_text(ideal_die().to_json())
    figures = model_mc.run(tmp_path, front_sigma=40 * LSB_V, comparator_sigma=0.0, dies=200)
    assert 35 < figures["offset_sigma_lsb"] < 45
    assert figures["rejected"] > 20
    # the same spread through the comparator threshold
    figures = model_mc.run(tmp_path, front_sigma=0.0, comparator_sigma=40 * LSB_V, dies=200)
    assert 35 < figures["offset_sigma_lsb"] < 45


def test_monte_carlo_offsets_follow_their_sign():
    from alctac import model_mc
    rng = np.random.default_rng(1)
    die = ideal_die()
    raised = model_mc.draw(die, rng, 3 * LSB_V, 0.0)
    higher = model_mc.draw(die, rng, 0.0, 2 * LSB_V)
    base = die.analog_code(0.0, 16, 0)
    assert raised.analog_code(0.0, 16, 0) - base == pytest.approx(3.0, abs=0.05)
    assert higher.analog_code(0.0, 16, 0) - base == pytest.approx(-2.0, abs=0.05)
    assert model_mc.offset_lsb(die, 3 * LSB_V) == pytest.approx(3.0, rel=1e-9)


def test_mismatch_offsets_against_the_nominal_run():
    from alctac import model_mc
    def results(held, threshold):
        return {("model_offset", 1): {"sweep": {(16, 0.0): (1e-15, held)}},
                ("model_comparator", 1): {"threshold": threshold}, ("model_cdac", 1): {"top_00": 3e-4}}
    assert model_mc.read_offsets(results(0.01, 1e-3), 1) == pytest.approx((0.01, 7e-4))
    broken = results(0.01, 1e-3)
    broken[("model_offset", 1)]["sweep"][(16, 0.6)] = (1e-15, 0.1)
    with pytest.raises(ReadingError):
        model_mc.read_offsets(broken, 1)
    for bench in ("model_comparator", "model_cdac", "model_offset"):
        with pytest.raises(ReadingError):
            model_mc.read_offsets(results(0.01, 1e-3) | {(bench, 1): {}}, 1)


# ------------------------------------------------------------------------------
# Parameter extraction from block figures of a known die
# ------------------------------------------------------------------------------
DECK_NS = (-2.4, -2.0, -1.8, -1.2, -0.6, 0.0, 0.6, 1.2, 1.8, 2.0, 2.4)
KNOWN = dict(
    i_plus=201e-6, i_minus=-197e-6, i_hs=1.5e-6, i_ls=0.5e-6, i_init=0.3e-6, va_hs=0.21, va_ls=0.19,
    share_plus=0.98, share_minus=0.95, q_edge=1.5e-15, q_inject=-2e-15,
    release=10e-9, gap=0.68e-9, skew=3e-12, windows=(5.3, 7.9),
    cint={4: 500e-15, 16: 650e-15, 28: 810e-15}, leak=4e-5, v_offset=-3e-3,
    sample_gain=1.02, sample_offset=1.5e-3, threshold=-0.8e-3)


def unit_edge(interval):
    return np.sign(interval) * (1 - np.exp(-abs(interval) / 0.1))


def known_charge(interval, known=KNOWN, window=6.7, gap=0.7):
    """Charge of the known die into the virtual grounds, written out from its parts."""
    static = 0.5 * (known["i_hs"] + known["i_ls"])
    if interval >= 0:
        slope = known["share_plus"] * (known["i_plus"] - static)
    else:
        slope = known["share_minus"] * (static - known["i_minus"])
    base = known["q_inject"] + (known["i_init"] * gap + static * (window - gap)) * 1e-9
    return base + slope * interval * 1e-9 - known["q_edge"] * unit_edge(interval)


def block_figures(known=KNOWN, loss=lambda interval: 0.0, bend=lambda output: output):
    """Block figures of a known die. loss (C) takes charge off an interval and bend maps the ideal held output."""
    gm = dict(i_init=known["i_init"], i_plus=known["i_plus"], i_minus=known["i_minus"], i_static_hs=known["i_hs"],
              i_static_ls=known["i_ls"], va_hs=known["va_hs"], va_ls=known["va_ls"])
    timing = {}
    for code, window in zip((4, 28), known["windows"]):
        timing[f"release_{code}"] = known["release"]
        timing[f"step_hs_{code}"] = known["release"] + known["gap"]
        timing[f"step_ls_{code}"] = known["release"] + known["gap"] + known["skew"]
        timing[f"window_{code}"] = known["release"] + window * 1e-9
    sweep = {}
    for interval in DECK_NS:
        charge = known_charge(interval, known) - loss(interval)
        sweep[(16, interval)] = (charge, known["v_offset"] + bend(charge / known["cint"][16]))
    for code in (4, 28):
        charge = known_charge(1.6, known) - loss(1.6)
        sweep[(code, 1.6)] = (charge, known["v_offset"] + bend(charge / known["cint"][code]))
    late = sweep[(16, 2.4)][1] - known["leak"] * 20 * (sweep[(16, 2.4)][1] - known["v_offset"])
    integrator = {"sweep": sweep, "v_late": late}
    weights = [LSB_V * 2 ** bit * (1 + 0.01 * bit) for bit in range(8)]
    offsets = [LSB_V * 2 ** bit * (1 - 0.01 * bit) for bit in range(model.OFFSET_BITS)]
    levels = [known["sample_offset"], known["sample_offset"] + weights[7]]
    for bit in range(6, -1, -1):
        levels.append(levels[-1] - weights[bit])
    levels.append(levels[-1] + offsets[-1])
    for bit in range(model.OFFSET_BITS - 2, -1, -1):
        levels.append(levels[-1] - offsets[bit])
    levels.append(known["sample_offset"] + 0.4 * known["sample_gain"])
    cdac = {f"top_{index:02d}": value for index, value in enumerate(levels)}
    figures = {"model_gm": gm, "model_timing": timing, "model_integrator": integrator, "model_cdac": cdac,
               "model_comparator": {"threshold": known["threshold"]}}
    return figures, weights, offsets


# one top-plate unit and the two level-shifter capacitors of each side
CAPACITORS = {"cdac": [("xtop", "topp", "botpd0", None, ""), ("xton", "topn", "botnd0", None, ""),
                       ("xpar", "topp", "vss", None, ""), ("xpan", "topn", "vss", None, ""),
                       ("xlinkp", "bridgep", "topp", None, ""), ("xlinkn", "bridgen", "topn", None, ""),
                       ("xfillp", "bridgep", "vss", None, ""), ("xfilln", "bridgen", "vss", None, "")],
              "level_shifter": [("xa", "a", "b", None, ""), ("xb", "c", "d", None, ""), ("xc", "e", "f", None, ""),
                                ("xd", "g", "h", None, "")]}
CAPACITOR_VALUES = {"cdac": {"xtop": 100e-15, "xton": 100e-15, "xpar": 20e-15, "xpan": 20e-15, "xlinkp": 50e-15,
                             "xlinkn": 50e-15, "xfillp": 50e-15, "xfilln": 50e-15},
                    "level_shifter": {"xa": 50e-15, "xb": 50e-15, "xc": 50e-15, "xd": 50e-15}}


def fitted(**arguments):
    figures, weights, offsets = block_figures(**arguments)
    return model_bench.fit_die(figures, CAPACITORS, CAPACITOR_VALUES, 27.0), weights, offsets


def test_fit_recovers_a_known_die():
    die, weights, offsets = fitted()
    static = 0.5 * (KNOWN["i_hs"] + KNOWN["i_ls"])
    assert die.i_static == pytest.approx(static, rel=1e-9)
    assert die.i_init == pytest.approx(KNOWN["i_init"], rel=1e-9)
    assert die.va == pytest.approx(0.2, rel=1e-9)
    assert die.loop_share == pytest.approx(KNOWN["share_plus"], rel=1e-6)
    assert die.loop_share_minus == pytest.approx(KNOWN["share_minus"], rel=1e-6)
    assert die.q_edge == pytest.approx(KNOWN["q_edge"], rel=1e-5)
    assert die.q_inject == pytest.approx(KNOWN["q_inject"], rel=1e-5)
    assert die.gap_ns == pytest.approx(0.68, rel=1e-9)
    assert die.skew_ns == pytest.approx(0.003, rel=1e-6)
    assert die.window_ns == pytest.approx(KNOWN["windows"], rel=1e-9)
    assert die.cint_codes == (4, 16, 28)
    assert die.cint_values == pytest.approx([KNOWN["cint"][code] for code in (4, 16, 28)], rel=1e-6)
    assert die.v_offset == pytest.approx(KNOWN["v_offset"], rel=1e-6)
    assert die.leak_per_ns == pytest.approx(KNOWN["leak"], rel=1e-6)
    assert die.weights == pytest.approx(weights, rel=1e-9)
    assert die.offset_weights == pytest.approx(offsets, rel=1e-9)
    assert die.sample_gain == pytest.approx(KNOWN["sample_gain"], rel=1e-9)
    assert die.sample_offset == pytest.approx(KNOWN["sample_offset"], rel=1e-9)
    assert die.threshold == pytest.approx(KNOWN["threshold"], rel=1e-9)
    assert max(abs(value) for value in die.residual_charge) < 1e-21
    assert die.swing_held == pytest.approx(die.swing_ideal, rel=1e-9)
    # the die converts as the known one: charge, held output and the edge term
    for interval in (-2.0, -0.05, 0.03, 1.0, 2.0):
        assert die.charge(interval - 0.003, 16) * 1e15 == pytest.approx(
            known_charge(interval, window=die.window(16), gap=0.68) * 1e15, abs=1e-6)
        held = known_charge(interval, window=die.window(16), gap=0.68) / 650e-15 * (1 - KNOWN["leak"] * 30) + KNOWN["v_offset"]
        assert die.held(interval - 0.003, 16) == pytest.approx(held, rel=1e-7)
    errors = model_bench.held_out(die, block_figures()[0]["model_integrator"])
    assert max(abs(value) for value in errors.values()) < 1e-6


def test_edge_charge_at_a_known_interval():
    # 0.1 ns after zero the edge term is q_e (1 - 1/e)
    die = ideal_die(q_edge=2e-15)
    lost = die.charge(0.1, 16) - (die.q_inject + SIGNAL_A * 0.1e-9 + 0.0)
    assert lost == pytest.approx(-2e-15 * (1 - np.exp(-1)), rel=1e-9)
    assert die.charge(-0.1, 16) == pytest.approx(-SIGNAL_A * 0.1e-9 + 2e-15 * (1 - np.exp(-1)), rel=1e-9)


def test_leakage_lowers_the_held_output():
    die = ideal_die(leak_per_ns=1e-3, hold_ns=50.0)
    assert die.held(1.0, 16) == pytest.approx(SIGNAL_A * 1e-9 / CINT * 0.95, rel=1e-9)


def test_drawn_die_scales_each_bit_by_its_draw():
    nominal = CAPACITOR_VALUES["cdac"]
    drawn = dict(nominal, xtop=110e-15, xton=110e-15)
    capacitors = list(CAPACITORS["cdac"])
    for bit in range(1, 8):
        capacitors += [(f"xd{bit}p", "topp", f"botpd{bit}", None, ""), (f"xd{bit}n", "topn", f"botnd{bit}", None, "")]
        nominal = dict(nominal, **{f"xd{bit}p": 100e-15, f"xd{bit}n": 100e-15})
        drawn = dict(drawn, **{f"xd{bit}p": 100e-15, f"xd{bit}n": 100e-15})
    for bit in range(model.OFFSET_BITS):
        capacitors += [(f"xo{bit}p", "topp", f"botpo{bit}", None, ""), (f"xo{bit}n", "topn", f"botno{bit}", None, "")]
        nominal = dict(nominal, **{f"xo{bit}p": 100e-15, f"xo{bit}n": 100e-15})
        drawn = dict(drawn, **{f"xo{bit}p": 100e-15, f"xo{bit}n": 100e-15})
    die = ideal_die()
    other = model_bench.drawn_die(die, drawn, nominal, capacitors)
    # d0 is 10 % larger against a top plate that grew by a tenth of one unit in 15
    total = 100e-15 * (8 + model.OFFSET_BITS) + 20e-15 + 25e-15
    expected = 1.1 * total / (total + 10e-15)
    assert other.weights[0] / die.weights[0] == pytest.approx(expected, rel=1e-9)
    assert other.weights[1] / die.weights[1] == pytest.approx(total / (total + 10e-15), rel=1e-9)


def test_noise_by_hand():
    # comparator 1 mV, top plates 1 pF, charge 1 fC on 640 fF, level shifters 100 fF at 0.2 V over 6.3 ns at 27 C
    die = ideal_die(sigma_comparator=1e-3, c_top=1e-12, sigma_charge=1e-15, c_shifter=100e-15, window_ns=(7.0, 7.0 + 1e-9))
    kt = 1.380649e-23 * 300.15
    window = die.window(16) - 0.7
    shifter = 2 * SIGNAL_A * window * 1e-9 * np.sqrt(2 * kt / 100e-15) / 0.2 / 2
    charge = np.hypot(1e-15, shifter)
    expected = np.sqrt(1e-6 + 2 * kt / 1e-12 + (charge / CINT) ** 2)
    assert die.noise_volts(16) == pytest.approx(expected, rel=1e-9)
    assert die.noise_volts(16) == pytest.approx(np.sqrt(1e-6 + 8.28e-9 + (charge / CINT) ** 2), rel=1e-3)


# ------------------------------------------------------------------------------
# Front ends that bend: the model must see what the transistors would give
# ------------------------------------------------------------------------------
IDEAL_FRONT = dict(KNOWN, i_plus=SIGNAL_A, i_minus=-SIGNAL_A, i_hs=0.0, i_ls=0.0, i_init=0.0, va_hs=0.2, va_ls=0.2,
                   share_plus=1.0, share_minus=1.0, q_edge=0.0, q_inject=0.0, skew=0.0, leak=0.0, v_offset=0.0,
                   sample_gain=1.0, sample_offset=0.0, threshold=0.0,
                   cint={code: CINT * model.nominal_cint(code) / model.nominal_cint(16) for code in (4, 16, 28)})
LSB_CHARGE = SIGNAL_A * 20e-12


def true_inl(held):
    """Largest |INL| of the codes that a held output (V, of the interval in ns) gives on an ideal CDAC."""
    intervals = np.arange(-2.4, 2.4 + 1e-4, 2e-4)
    codes = model.sar(held(intervals) + 1e-9, [LSB_V * 2 ** bit for bit in range(8)])
    inl, _, _, _ = model.linearity(intervals, codes)
    return max(abs(value) for value in inl.values())


def front_end_inl(loss=lambda interval: 0.0, bend=lambda output: output):
    figures, _, _ = block_figures(IDEAL_FRONT, loss, bend)
    die = model_bench.fit_die(figures, CAPACITORS, CAPACITOR_VALUES, 27.0)
    die = dataclasses.replace(die, weights=tuple(LSB_V * 2 ** bit for bit in range(8)))
    inl, _, _ = model.inl_dnl(die, 16, 0)
    return inl, die


def end_loss(interval):
    # 4 LSB lost between 2 and 2.4 ns on each side
    interval = np.asarray(interval, dtype=float)
    return np.sign(interval) * 4 * LSB_CHARGE * np.clip((np.abs(interval) - 2.0) / 0.4, 0, None)


def test_front_end_that_loses_4_lsb_at_the_ends():
    truth = true_inl(lambda intervals: (SIGNAL_A * intervals * 1e-9 - end_loss(intervals)) / CINT)
    assert truth == pytest.approx(3.18, abs=0.01)
    inl, die = front_end_inl(loss=lambda interval: float(end_loss(interval)))
    assert inl > 2.0
    assert inl == pytest.approx(truth, abs=0.6)


def test_front_end_with_an_odd_cubic_swing():
    # the held output 3.6 % short at 2 ns, growing with the cube of the swing
    full = SIGNAL_A * 2e-9 / CINT
    bend = lambda output: output * (1 - 0.036 * (output / full) ** 2)
    truth = true_inl(lambda intervals: bend(SIGNAL_A * intervals * 1e-9 / CINT))
    assert truth == pytest.approx(2.49, abs=0.01)
    inl, die = front_end_inl(bend=bend)
    assert inl == pytest.approx(truth, abs=0.2)
    # the prediction at the two intervals that the fit leaves out
    expected = die.codes(np.array([-2.0, 2.0]), 16, 0)
    true_codes = model.sar(bend(SIGNAL_A * np.array([-2.0, 2.0]) * 1e-9 / CINT) + 1e-9, [LSB_V * 2 ** bit for bit in range(8)])
    assert model.agreement(list(expected), list(true_codes)) <= 1


def test_fit_needs_every_interval():
    figures, _, _ = block_figures()
    del figures["model_integrator"]["sweep"][(16, -1.2)]
    with pytest.raises(ReadingError):
        model_bench.fit_die(figures, CAPACITORS, CAPACITOR_VALUES, 27.0)
    figures, _, _ = block_figures()
    del figures["model_integrator"]["v_late"]
    with pytest.raises(ReadingError):
        model_bench.fit_die(figures, CAPACITORS, CAPACITOR_VALUES, 27.0)


def test_sweep_lines_of_a_log():
    log = ("Note: x\nsweep_point code 16 interval -0.6 charge -1.14271E-13 held -0.175025\n"
           "sweep_point code 4 interval 1.6 charge 3.1e-13 held 0.61\n")
    assert model_bench.read_sweep(log) == {(16, -0.6): (-1.14271e-13, -0.175025), (4, 1.6): (3.1e-13, 0.61)}
    for garbled in ("sweep_point code 16 interval -0.6 charge held 0.1\n",
                    "sweep_point code 16 interval 0.6 charge 1e-13 held 0.1\nsweep_point code 16 interval 0.6 charge 1e-13 held 0.1\n"):
        with pytest.raises(ReadingError):
            model_bench.read_sweep(garbled)


def test_piecewise_extends_its_end_segments():
    assert model.piecewise([-2.0, 0.5, 3.0], [-1.0, 0.0, 1.0], [-1.0, 0.0, 2.0]).tolist() == pytest.approx([-2.0, 1.0, 6.0])


def test_monte_carlo_counts_a_unit_group_for_every_offset_bit():
    assert len(model_mc.OFFSET_UNITS) == model.OFFSET_BITS
