"""The gates of Fidrail: each one's limit, the limit's source and the tests that hold it at its edge
(just inside passes, just past fails, on each side the limit has), with one item failing alone where
the gate judges several, and with its input removed or garbled. `python3 -m pytest -m boundary`
selects them; the tests below check that every test named here exists under that marker and that the
limits stated here are the ones the product reads (a limit changed in the product without its source
fails here).

| gate | limit | source | edge, one item alone, garbled input |
|---|---|---|---|
| check 1: peak rail voltage under HBM | rail <= v_max (lv 2.0 V, hv 5.3 V), every tester variant at i_stress and the 2 kV run; the clamp current reaches half the pin current | kit process specification (SG13G2 Process Specification Rev. 1.2), sect. 2.1-2.5: lowest guaranteed BVDSS of the class's devices (voltage_classes.yaml, v_max_source) | test_judge_edges.py::test_check1_v_max_edge, test_judge_edges.py::test_check1_no_response_is_a_term, test_judge_edges.py::test_check1_one_variant_at_one_corner_fails_alone, test_judge_edges.py::test_result_removed_is_an_error, test_judge_edges.py::test_result_garbled_is_an_error |
| check 2: turn-off | clamp current at the bench's end < i_off (1 uA); turn-off time <= t_off_max (10 us) | Fidrail's own specification, voltage_classes.yaml (leaning on the kit's off-current IOFFN013, process specification sect. 2.1) | test_judge_edges.py::test_check2_still_on_edge, test_judge_edges.py::test_check2_too_slow_edge, test_judge_edges.py::test_one_corner_fails_alone |
| check 3: stays off | ramp clamp current <= I_FIRE (1 mA); noise-step gate < v_th (lv 0.50 V, hv 0.70 V); noise-step clamp current <= I_FIRE; step to 1.5 x vdd_nom | I_FIRE: figures.py (Fidrail's definition of a fired clamp); v_th: process specification sect. 2.1 VTN10x013, 2.4 VTNHV10x045 targets; the step: Riviere, thesis, ch. II.2.4 | test_judge_edges.py::test_check3_term_alone, test_judge_edges.py::test_one_corner_fails_alone |
| check 4: DC leakage | -i_leak_max <= I <= i_leak_max (1 uA), both signs | Fidrail's own specification, voltage_classes.yaml (the kit's off-current IOFFN013 of 1000 um of lv NMOS) | test_judge_edges.py::test_check4_leakage_edge, test_judge_edges.py::test_one_corner_fails_alone |
| every transient bench ran whole | every planned transient reached its stop time (FIDRAIL runs) | templates/_runs.cir.j2 | test_judge_edges.py::test_runs_must_all_finish, test_benches.py::test_deck_damage_is_an_error |
| every result line present | each result line the judge reads is in the run's output (a crossing that did not happen prints the deck's preset -1; an absent line is an ERROR); crossings that contradict the gate's 0 V start are undecided, an ERROR | judge.py, templates/*.cir.j2 | test_undecided.py::test_missing_result_is_an_error, test_undecided.py::test_listed_results_are_all_the_judge_reads, test_undecided.py::test_pulse_contradicting_crossings_are_undecided, test_undecided.py::test_turnoff_gate_above_vto_without_a_rise_is_undecided, test_undecided.py::test_real_output_passes |
| corner and variant verdicts | a (corner, check) fails or errs when one of its runs does; ERROR outranks FAIL | benches.check_verdicts | test_judge_edges.py::test_error_outranks_fail_in_a_corner |
| JS-001 window of the tester | into a short at 2 kV: rise 2-10 ns, decay 130-170 ns, peak 1.20-1.48 A, ends included | ANSI/ESDA/JEDEC JS-001 (hbm_network.yaml) | test_judge_edges.py::test_js001_window_edges, test_judge_edges.py::test_js001_window_without_a_term_cannot_pass |
| convergence of a figure | moves < CONVERGENCE_TOL (2 %) when every time step halves; t_response floor 1 ps | figures.py | test_judge_edges.py::test_convergence_tolerance_edge, test_judge_edges.py::test_convergence_one_pair_alone, test_judge_edges.py::test_convergence_floor_edge, test_judge_edges.py::test_convergence_figure_lost_on_one_side |
| Liberty against simulation | \\|Liberty - simulated\\| <= LEAKAGE_TOL (10 %) x simulated, limit included | views/liberty.py (the difference between the two extraction tools) | test_study_views_edges.py::test_liberty_agreement_at_its_tolerance, test_study_views_edges.py::test_liberty_agreement_cannot_run_without_figures, test_study_views_edges.py::test_committed_liberty_agrees_with_its_record |
| Liberty leakage record | a finite leakage >= 0 at every Liberty corner | views/liberty.py | test_study_views_edges.py::test_liberty_record_without_one_corner_is_an_error, test_study_views_edges.py::test_liberty_negative_leakage_is_an_error, test_study_views_edges.py::test_liberty_garbled_record_is_an_error, test_study_views_edges.py::test_liberty_record_missing_is_an_error, test_study_views_edges.py::test_views_not_written_without_a_corner_leakage |
| LEF / Liberty regeneration | committed views byte-equal to the regenerated ones | verification/views_check.py | test_study_views_edges.py::test_views_equal_pass, test_study_views_edges.py::test_view_one_byte_off_fails, test_study_views_edges.py::test_view_missing_fails, test_study_views_edges.py::test_views_nothing_to_compare_fails |
| DRC zero markers | 0 markers of the kit's run_drc.py --no_density; its exit code, log summary and report agree | the kit's KLayout DRC deck | test_verification_input.py::test_drc_clean_run_passes, test_verification_input.py::test_drc_one_marker_is_counted, test_verification_input.py::test_kit_drc_one_marker_on_one_worker_fails_the_gate, test_verification_input.py::test_kit_drc_clean_table_on_two_workers_passes, test_verification_input.py::test_drc_run_that_is_no_result_is_an_error, test_verification_input.py::test_drc_empty_report_is_an_error, test_verification_input.py::test_drc_truncated_report_is_an_error, test_verification_input.py::test_kit_drc_crashed_table_is_an_error, test_verification_input.py::test_kit_drc_klayout_crash_once_runs_anew, test_verification_input.py::test_kit_drc_klayout_crash_in_every_run_is_an_error |
| LVS match | the kit's run_lvs.py says match, its Outcome row and .lvsdb agree; device sizes within KLayout's relative 1e-6 | the kit's KLayout LVS deck | test_verification_input.py::test_kit_lvs_match_and_one_device_off, test_verification_input.py::test_lvs_copy_of_the_match_reads_as_match, test_verification_input.py::test_lvs_run_without_verdict_is_an_error, test_verification_input.py::test_lvs_match_in_the_log_with_a_mismatch_in_the_report_is_an_error |
| extraction has a netlist | the cell's .SUBCKT with at least one kit device | verification/pex.py | test_verification_input.py::test_extraction_with_one_device_is_a_netlist, test_verification_input.py::test_extraction_without_the_cells_netlist_is_an_error, test_verification_input.py::test_extractor_that_wrote_no_netlist_is_an_error |
| XOR against kit cells | no kit cell of sg13g2_io / sg13g2_stdcell is a twin of ours: a twin differs by at most XOR_FRACTION (1 %) of the union on each of Activ, GatPoly, Metal1, in any of the 8 orientations, within SIZE_TOLERANCE (10 %) of our size | the rule that no kit cell is copied into ours; the fraction: distinct kit cells differ by >= 7.6 % (verification/views_check.py) | test_xor_edges.py::test_xor_identical_copy_is_a_twin, test_xor_edges.py::test_xor_one_shape_moved_1nm_is_a_twin, test_xor_edges.py::test_xor_each_orientation_is_a_twin, test_xor_edges.py::test_xor_one_layer_at_the_fraction, test_xor_edges.py::test_xor_kit_cell_inside_a_larger_cell_is_a_twin, test_xor_edges.py::test_xor_distinct_kit_cells_of_one_size_are_no_twins, test_xor_edges.py::test_xor_kit_block_in_a_taller_cell_is_found, test_xor_edges.py::test_xor_garbled_input_is_no_pass |
| frame template | width a whole number of 1.0 um sites; height 180.0 um; every rail over its span at both edges, on its net; every guard band of the kit's pads (Metal1, NWell or pSD, n-tap Activ) over its span at both edges, its Metal1 on its net, no other Metal1 at an edge | the kit's sg13g2_io LEF and GDS, measured into frame/sg13g2_io_frame.yaml | test_frame_edges.py::test_frame_cell_on_the_template_passes, test_frame_edges.py::test_check_width_at_the_site_pitch, test_frame_edges.py::test_frame_width_1nm_off_fails_alone, test_frame_edges.py::test_frame_height_1nm_off_fails_alone, test_frame_edges.py::test_frame_one_rail_span_1nm_off, test_frame_edges.py::test_frame_one_rail_1nm_short_of_one_edge, test_frame_edges.py::test_frame_one_rail_on_the_wrong_net, test_frame_edges.py::test_frame_check_garbled_layout, test_frame_edges.py::test_frame_template_garbled_is_an_error, test_frame_edges.py::test_frame_one_band_1nm_short_of_one_edge, test_frame_edges.py::test_frame_one_band_span_at_its_end, test_frame_edges.py::test_frame_one_band_on_the_wrong_net, test_frame_edges.py::test_frame_metal1_outside_the_bands |
| LEF pin on metal | every pin rectangle wholly on its net's metal, on the 1 nm grid | verification/lef_check.py | test_lef_edges.py::test_lef_pins_exactly_on_metal_pass, test_lef_edges.py::test_lef_pin_rect_at_the_metal_edge, test_lef_edges.py::test_lef_pin_moved_1nm_fails_alone, test_lef_edges.py::test_lef_pin_off_the_grid, test_lef_edges.py::test_lef_garbled_line_is_an_error |
| LEF OBS over the layout | on Metal1..TopMetal2 and Via1..TopVia2, every drawn shape of the GDS and the area the kit's power pad blocks (KIT_BLOCKED: Metal1, Metal2, Via1, Via2 to the cell's top; Metal3..TopMetal1 to the rails' top; across the cell) under an OBS or pin rectangle of that layer, to 1 nm on the layout's grid | the kit's sg13g2_io LEF, MACRO sg13g2_IOPadVdd, OBS (verification/lef_check.py) | test_lef_obs.py::test_obs_of_the_writer_passes, test_lef_obs.py::test_obs_1nm_past_the_cell_passes, test_lef_obs.py::test_obs_1nm_short_of_a_drawn_shape_at_the_cell_edge, test_lef_obs.py::test_obs_half_a_grid_step_short_fails, test_lef_obs.py::test_obs_top_at_the_highest_drawn_shape, test_lef_obs.py::test_obs_1nm_short_of_the_kit_area, test_lef_obs.py::test_obs_of_one_layer_removed_fails_alone, test_lef_obs.py::test_obs_damage_on_the_synthetic_cell, test_lef_obs.py::test_obs_garbled_line_is_an_error, test_lef_obs.py::test_obs_check_missing_or_unreadable_inputs, test_lef_obs.py::test_obs_check_on_the_command_line, test_lef_obs.py::test_kit_blocked_is_the_kit_power_pads_obs |
| rail continuity (abutment) | the metal at each seam equal on both sides, to 1 nm, on every rail layer | verification/abutment.py (the kit's pads abut edge to edge) | test_frame_edges.py::test_seams_of_a_right_row_pass, test_frame_edges.py::test_seam_middle_cell_1nm_short_of_one_edge, test_frame_edges.py::test_seam_neighbour_rail_shifted_1nm, test_frame_edges.py::test_seam_cells_1nm_apart_do_not_abut, test_frame_edges.py::test_kit_row_cell_short_of_its_left_edge, test_frame_edges.py::test_kit_row_cell_short_of_its_right_edge, test_frame_edges.py::test_row_check_garbled_input |
| the ring's nets | every bond-pad net a top pin, once; every Fidrail cell once, its pins on the ring nets of their names | verification/padring.py | test_ring_edges.py::test_ring_nets_right_pass, test_ring_edges.py::test_ring_one_net_wrong_fails_alone, test_ring_edges.py::test_ring_nets_of_an_empty_extraction_fail, test_ring_edges.py::test_ring_def_garbled_is_an_error |
| ring DRC against the kit pads | a rule the kit's pads break: ours no worse than their worst value | verification/padring.py | test_ring_edges.py::test_ring_drc_against_the_kit_pads_at_the_edge, test_ring_edges.py::test_ring_drc_rule_the_kit_pads_do_not_break |
| guard-band nets of the ring | 0 nets holding a piece of the kit's guard bands and none of the ring's rails (VDD, VSS, IOVDD, IOVSS); one tie on either side of a kit filler ties its band; a kit cell carries every band at each edge | verification/ring_nets.py (the bands of frame/bands.py, measured from the kit's GDS) | test_ring_edges.py::test_bands_carried_and_tied_on_both_sides_pass, test_ring_edges.py::test_bands_one_missing_on_both_sides_counted_alone, test_ring_edges.py::test_bands_two_fillers_alone_counted_apart, test_ring_edges.py::test_bands_one_missing_on_one_side_still_tied, test_ring_edges.py::test_bands_carried_but_one_untied_counted_alone, test_ring_edges.py::test_bands_every_kit_filler_carried_and_tied_pass, test_ring_edges.py::test_bands_each_kit_filler_alone_counted, test_ring_edges.py::test_bands_narrow_fillers_abutting_float_as_one, test_ring_edges.py::test_bands_narrow_kit_filler_without_a_band_is_an_error, test_ring_edges.py::test_bands_garbled_input_is_an_error |
| pins where the kit has them | every PORT rectangle of the kit power pad of the cell's class (sg13g2_IOPadVdd for lv, sg13g2_IOPadIOVdd for hv) has a PORT of the cell on its layer and net over it, carried across a wider cell by the rectangle's edges, to 1 nm; the cell's drawn metal of the net there is its pin | the kit's sg13g2_io LEF (read at run time), verification/kit_pins.py | test_kit_pins.py::test_writer_lef_passes, test_kit_pins.py::test_ports_exactly_over_the_kit_rectangle_pass, test_kit_pins.py::test_ports_1nm_short_of_the_kit_rectangle_fail, test_kit_pins.py::test_port_left_edge_at_the_kit_x_passes_and_1nm_in_fails, test_kit_pins.py::test_ports_beside_the_kit_rectangle, test_kit_pins.py::test_one_finger_without_its_pin_fails_alone, test_kit_pins.py::test_hv_cell_wider_than_the_kit_pad, test_kit_pins.py::test_kit_rectangle_carried_across_a_wider_cell, test_kit_pins.py::test_unreadable_or_missing_inputs_are_errors |
| no cell name in two GDS | no cell name (case aside) defined in two of the files merged together; every subcell named <top>__<code><n>, at most 32 characters | GDSII Stream Format Manual (Calma, Release 6.0, STRNAME); verification/gds_names.py, layout/toolkit.py | test_gds_names.py::test_shared_subcell_name_is_a_clash, test_gds_names.py::test_distinct_names_no_clash, test_gds_names.py::test_each_clash_alone_and_tops_too, test_gds_names.py::test_file_not_read_is_an_error, test_gds_names.py::test_nothing_or_one_file_twice_is_an_error, test_gds_names.py::test_builder_name_length_at_its_edge |
| power grid lands on pins only | a grid wire over the cell's drawn metal only inside the cell's pins of its net; a grid cut no closer than the layer's cut spacing (TopVia2: TV2.b) to the cell's cuts, nor on them; each instance apart | the kit's layout rules (TV2.b, via_rules); verification/pin_landing.py | test_pin_landing.py::test_grid_on_the_pins_passes, test_pin_landing.py::test_grid_off_the_cells_metal_passes, test_pin_landing.py::test_wire_1nm_past_its_pin_over_the_cells_metal_fails, test_pin_landing.py::test_wire_on_a_pin_of_another_net_fails, test_pin_landing.py::test_wire_over_metal_without_a_pin_fails, test_pin_landing.py::test_cut_at_the_spacing_passes_and_1nm_closer_fails, test_pin_landing.py::test_cut_on_the_cells_cut_fails, test_pin_landing.py::test_one_instance_of_three_fails_alone, test_pin_landing.py::test_every_orientation_is_read, test_pin_landing.py::test_garbled_transform_is_an_error, test_pin_landing.py::test_master_without_layers_is_an_error, test_pin_landing.py::test_unreadable_database_is_an_error, test_pin_landing.py::test_gds_without_the_cell_is_an_error |
| the block against the kit block | per mandatory DRC rule, markers in the Fidrail block <= markers in the kit block (a rule it lacks counts 0); recommended rules (name ending R) stated, never counted; 0 floating guard-band nets in the Fidrail block | IHP, "SG13G2 Layout Rules", section 4.1 (recommended rules are non-mandatory); verification/block_checks.py | test_block_design.py::test_rule_class, test_block_design.py::test_rule_class_refuses_no_name, test_block_design.py::test_verdict_edges |
| Monte Carlo samples | every sample judged; one in ERROR fails the study, naming its seed | study/montecarlo.py | test_study_views_edges.py::test_mc_one_seed_in_error_among_passing_fails_naming_it, test_study_views_edges.py::test_mc_sample_with_no_output_fails, test_study_views_edges.py::test_mc_run_fails_on_a_seed_in_error, test_study_views_edges.py::test_study_fails_on_a_corner_run_in_error, test_mc_undecided.py::test_mc_of_one_seed_fails_the_mismatch_check, test_mc_undecided.py::test_study_of_one_seed_fails_before_the_corners |
| Monte Carlo bracket of the fastest safe rise | tt value / 1.5 .. x 1.5 in 8 bisection steps (0.32 % resolution); a sample outside it not decided | study/montecarlo.py | test_mc_bracket.py::test_bracket_resolution_is_the_stated_one, test_mc_bracket.py::test_prepared_deck_holds_the_stated_bracket, test_mc_undecided.py::test_mc_sample_outside_the_bracket_is_not_decided, test_mc_undecided.py::test_mc_samples_inside_the_bracket_are_all_decided |
| eligibility in the comparison | Monte Carlo 99 % (1 % for a least figure) within i_leak_max, v_max, ramp t_ramp, limit included; every gating check passing | report/comparison.py, the class limits of voltage_classes.yaml | test_study_views_edges.py::test_mc_limit_at_its_edge, test_study_views_edges.py::test_mc_limit_of_a_min_figure_reads_p1, test_study_views_edges.py::test_one_check_failing_alone_at_a_gating_corner, test_study_views_edges.py::test_one_gating_corner_failing_alone, test_study_views_edges.py::test_one_check_failing_alone_at_the_informative_corner, test_study_views_edges.py::test_mc_figure_without_samples_is_not_eligible, test_mc_undecided.py::test_comparison_whole_summary_is_eligible, test_mc_undecided.py::test_comparison_undecided_sample_is_not_eligible, test_mc_undecided.py::test_comparison_limit_from_fewer_samples_than_run_is_not_eligible |
| release gate | no release while unmet.yaml holds one row; every row names a test or a command | unmet.py, Makefile release | test_unmet.py::test_release_gate_edges, test_unmet.py::test_command_row_edges, test_unmet.py::test_one_bad_row_among_good_ones |
| entry points | bad input, no kit, a missing tool: one line on stderr, exit 2, nothing written | README.md (exit codes) | test_cli.py::test_wrong_kit, test_cli.py::test_kit_unset, test_cli.py::test_missing_tool, test_cli.py::test_unknown_name, test_cli.py::test_help_without_the_kit, test_cli.py::test_bad_input, test_cli.py::test_comparison_summary_without_a_key, test_cli.py::test_comparison_reads_a_whole_summary |
| a run on part of the library | every committed byte outside the run's cells and corners unchanged; a whole run writes the whole | README.md (set-up) | test_partial_runs.py::test_verify_one_cell_replaces_its_row_only, test_partial_runs.py::test_verify_every_cell_writes_the_report_anew, test_partial_runs.py::test_verify_one_cell_on_a_report_it_cannot_keep, test_partial_runs.py::test_report_on_part_of_a_sheet_leaves_library_whole, test_partial_runs.py::test_report_on_a_whole_sheet_writes_library, test_partial_comparison.py::test_partial_study_leaves_the_committed_report, test_partial_comparison.py::test_whole_study_writes_the_committed_report, test_partial_comparison.py::test_whole_study_of_other_seeds_is_partial |
| planted bugs of the checking code | every patch of tests/mutants caught by the tests it names | tests/mutants | test_mutants.py::test_planted_bug_is_caught |
"""
from __future__ import annotations

import re
import subprocess
import sys

import pytest

from fidrail import kit
from fidrail.simulation import figures, network
from fidrail.simulation.cells import load_classes
from fidrail.verification import views_check
from fidrail.views import liberty

pytestmark = pytest.mark.boundary

# The limits of the table, as stated there: a limit changed in the product (e.g. a class limit raised
# tenfold) without the table and its source fails test_limits_are_the_stated_ones.
STATED = {
    ("lv", "v_max"): 2.0, ("hv", "v_max"): 5.3,
    ("lv", "v_th"): 0.50, ("hv", "v_th"): 0.70,
    ("lv", "i_leak_max"): 1e-6, ("hv", "i_leak_max"): 1e-6,
    ("lv", "turn_off.i_off"): 1e-6, ("hv", "turn_off.i_off"): 1e-6,
    ("lv", "turn_off.t_off_max"): 10e-6, ("hv", "turn_off.t_off_max"): 10e-6,
    ("lv", "ramp.t_ramp"): 10e-6, ("hv", "ramp.t_ramp"): 10e-6,
    ("lv", "noise.v_to"): 1.8, ("hv", "noise.v_to"): 4.95,
}
STATED_FIGURES = {"I_FIRE": 1e-3, "CONVERGENCE_TOL": 0.02}
STATED_JS001 = {"rise": [2e-9, 10e-9], "decay": [130e-9, 170e-9], "peak": [1.20, 1.48], "v_charge": 2000.0}
STATED_LEAKAGE_TOL = 0.10
STATED_XOR = {"XOR_FRACTION": 0.01, "SIZE_TOLERANCE": 0.10}


def rows() -> list[list[str]]:
    out = []
    for line in __doc__.splitlines():
        if line.startswith("| ") and not line.startswith("| gate "):
            cells = [c.strip() for c in re.split(r"(?<!\\)\|", line)[1:-1]]
            assert len(cells) == 4, line
            out.append(cells)
    return out


def named_tests() -> list[str]:
    return [t.strip() for r in rows() for t in r[3].split(",")]


def test_table_is_whole():
    assert len(rows()) >= 20
    for gate, limit, source, tests in rows():
        assert gate and limit and source and tests, gate


def test_every_named_test_is_a_boundary_test():
    """Every test the table names is collected under `-m boundary` (a parametrized one with every
    case): the table cannot name a test that is gone, renamed or unmarked."""
    proc = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-m", "boundary", "-p",
                           "no:cacheprovider", "tests"], cwd=kit.REPO, capture_output=True, text=True, timeout=600)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    ids = [ln for ln in proc.stdout.splitlines() if "::" in ln]
    missing = [t for t in named_tests()
               if not any(i == f"tests/{t}" or i.startswith(f"tests/{t}[") for i in ids)]
    assert missing == [], f"named in the table but not collected under -m boundary: {missing}"


def _value(klass: dict, path: str):
    for k in path.split("."):
        klass = klass[k]
    return klass


def test_limits_are_the_stated_ones():
    classes = load_classes()
    differ = {k: (_value(classes[k[0]], k[1]), v) for k, v in STATED.items() if _value(classes[k[0]], k[1]) != v}
    assert differ == {}, f"class limits differ from the ones stated (product, stated): {differ}"
    for name, v in STATED_FIGURES.items():
        assert getattr(figures, name) == v, name
    assert network.load()["js001_short_2kV"] == STATED_JS001
    assert liberty.LEAKAGE_TOL == STATED_LEAKAGE_TOL
    for name, v in STATED_XOR.items():
        assert getattr(views_check, name) == v, name
