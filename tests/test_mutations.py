import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MUTATIONS = Path(__file__).resolve().parent / "mutations"
COPIED = ("model", "benches/post", "spice", "tests")

# each planted bug in tests/mutations and the tests that catch it
CAUGHT_BY = {
    "admittance_full_current.patch": ["tests/test_model.py::test_admittance_of_a_known_capacitor"],
    "step_factor_inverted.patch": ["tests/test_model.py::test_trapezoidal_capacitor_reads_as_at_the_reference_step"],
    "tank_pair_doubled.patch": ["tests/test_model.py::test_differential_capacitance",
                                "tests/test_fixtures.py::test_port_capacitance_of_the_case"],
    "femto_doubled.patch": ["tests/test_model.py::test_values_with_suffixes"],
    "port_cap_counted_twice.patch": ["tests/test_fixtures.py::test_each_capacitor_is_counted_once"],
    "floating_metal_counted.patch": ["tests/test_fixtures.py::test_floating_metal_is_left_out"],
    "instance_path_dropped.patch": ["tests/test_fixtures.py::test_nets_resolve_through_the_instance_path"],
    "missing_cell_left_out.patch": ["tests/test_fixtures.py::test_missing_leaf_cell_fails"],
    "port_cap_behind_block_probe.patch": ["tests/test_model.py::test_caps_to_ports_join_the_parasitic_probe",
                                          "tests/test_fixtures.py::test_fixture_places_probes_and_capacitors"],
    "pairing_swapped.patch": ["tests/test_bench.py::test_pairs_keep_model_and_transistor_of_each_point"],
    "pairing_by_position.patch": ["tests/test_bench.py::test_pairs_keep_model_and_transistor_of_each_point"],
    "nan_accepted.patch": ["tests/test_measure.py::test_bad_case_fails[nan_value-not finite]"],
    "bias_sign_lost.patch": ["tests/test_measure.py::test_startup_unsettled_bias_fails"],
    "tank_feed_doubled.patch": ["tests/test_tank.py::test_feed_adds_twice_in_series"],
    "tank_line_coupling_added.patch": ["tests/test_tank.py::test_line_counts_less_its_mutual_part"],
    "tank_line_load_sign.patch": ["tests/test_tank.py::test_line_load_adds_half_of_itself",
                                  "tests/test_tank.py::test_line_load_sits_behind_the_line"],
    "tank_mutual_dropped.patch": ["tests/test_tank.py::test_tank_inductor_read_from_its_elements"],
    "window_margin_lost.patch": ["tests/test_tank.py::test_window_follows_the_capacitance"],
    "table_shift_halved.patch": ["tests/test_tank.py::test_table_shift_is_a_share_of_the_tables_frequency"],
    "noise_tank_without_lines.patch": ["tests/test_tank.py::test_noise_takes_the_tank_of_the_netlists"],
    "pushing_sign_lost.patch": ["tests/test_pushing.py::test_faster_at_high_supply_is_positive"],
    "pushing_parked_pair.patch": ["tests/test_pushing.py::test_each_range_reads_its_own_files"],
}


def copy_project(target):
    for part in COPIED:
        shutil.copytree(ROOT / part, target / part, ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))


def run_tests(folder, tests):
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", *tests],
                            cwd=folder, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def test_every_patch_is_listed():
    assert sorted(path.name for path in MUTATIONS.glob("*.patch")) == sorted(CAUGHT_BY)
    for name in CAUGHT_BY:
        assert (MUTATIONS / name).read_text().startswith("Deliberate test bug:"), name


def test_unpatched_copy_passes(tmp_path):
    copy_project(tmp_path)
    code, output = run_tests(tmp_path, sorted({test for tests in CAUGHT_BY.values() for test in tests}))
    assert code == 0 and " passed" in output, output


@pytest.mark.parametrize("name", sorted(CAUGHT_BY))
def test_planted_bug_is_caught(tmp_path, name):
    copy_project(tmp_path)
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch", "-i",
                              str(MUTATIONS / name)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    # exit 1 is a failed test; a collection error or an unknown test id exits otherwise
    code, output = run_tests(tmp_path, CAUGHT_BY[name])
    assert code == 1 and re.search(r"\b\d+ failed\b", output), output
    assert not re.search(r"\b\d+ errors?\b", output), output
