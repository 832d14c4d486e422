# ------------------------------------------------------------------------------
# test_model.py  Known answers of the error model and its bench
# ------------------------------------------------------------------------------
import json

import numpy as np
import pytest

from alctac import model, model_bench, trim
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
    # a 40 LSB offset sigma exceeds the 5-bit offset trim on many dies
    from alctac import model_mc
    (tmp_path / "die_corner.json").write_text(ideal_die().to_json())
    figures = model_mc.run(tmp_path, front_sigma=40.0, comparator_sigma=0.0, dies=200)
    assert 30 < figures["offset_sigma_lsb"] < 50
    assert figures["rejected"] > 20
