import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
FIGURES = ("failures", "unknown_outputs")


def read_figures(text):
    """The testbench's figures, each printed exactly once as 'name = integer'."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (.*)$", text)
        if len(found) != 1 or not re.fullmatch(r"\d+", found[0].strip()):
            raise ValueError(f"{name}: expected one integer line, found {found}")
        figures[name] = int(found[0])
    return figures


def failed_checks(text):
    return set(re.findall(r"(?m)^FAIL (\w+)", text))


def run_logic(*settings):
    return subprocess.run(["make", "-s", "-C", str(ROOT), "logic", *settings],
                          capture_output=True, text=True, timeout=600)


def run_on_copy(tmp_path, source):
    (tmp_path / "gwalock_ctrl.sv").write_text(source)
    return run_logic(f"RTL={tmp_path / 'gwalock_ctrl.sv'}", f"BUILD={tmp_path / 'build'}")


def run_with_patch(tmp_path, patch):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(FAULTS / patch)], check=True)
    return run_logic(f"RTL={tmp_path / 'rtl/gwalock_ctrl.sv'}", f"BUILD={tmp_path / 'build'}")


def test_testbench_and_reset_pass():
    result = run_logic()
    figures = read_figures(result.stdout)
    assert figures == {"failures": 0, "unknown_outputs": 0}, result.stdout
    assert result.returncode == 0, result.stderr
    assert "sign_convention: 80 nA at 90 deg" in result.stdout


def test_cosim_wrapper_builds():
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "cosim"], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert (ROOT / "build/rtl/gwalock_ctrl.vvp").stat().st_size > 0


@pytest.mark.parametrize("text", [
    "failures = 0\nunknown_outputs = zero\n",
    "failures = 0\n",
    "failures = 0\nfailures = 2\nunknown_outputs = 0\n",
    "failures = -1\nunknown_outputs = 0\n",
    "",
])
def test_garbled_output_is_refused(text):
    with pytest.raises(ValueError):
        read_figures(text)


@pytest.mark.parametrize("original, broken, checks", [
    ("loil <= !ref_i ^ next_chop;", "loil <= ref_i ^ next_chop;", {"lo_chop", "sign_convention"}),
    ("loql <= ref_q ^ next_chop;", "loql <= !ref_q ^ next_chop;", {"lo_chop", "sign_convention"}),
    ("ref_i_rise ? !chopl : chopl;", "chopl;", {"lo_chop"}),
    ("count_i <= acc_i + 9'(step_i);", "count_i <= acc_i;", {"count", "frame_end_priority"}),
    ("if (!ref_q_edge) begin", "if (1'b1) begin", {"drop_rule"}),
    ("if (!ref_i_edge) begin", "if (1'b1) begin", {"drop_rule"}),
    # steps held until the next decision
    ("            upil <= 1'b0;\n            dnil <= 1'b0;\n            upql <= 1'b0;\n            dnql <= 1'b0;\n\n",
     "            upql <= 1'b0;\n            dnql <= 1'b0;\n\n", {"one_step"}),
    ("FRAME_CLOCKS = 160", "FRAME_CLOCKS = 159", {"frame"}),
    ("frame_start = ready && !pd", "frame_start = !pd", {"frame"}),
    ("valid <= counting && frame_end;", "valid <= frame_end;", {"power_down", "power_down_mid_frame"}),
    ("end else if (pd || frame_end) begin", "end else if (frame_end) begin", {"power_down_mid_frame"}),
    ("assign pdl = pd_held && (pd || !rst_n);", "assign pdl = pd_held;", {"wake_up"}),
    ("CLAMP_DELAY = 2", "CLAMP_DELAY = 1", {"wake_up"}),
    ("READY_DELAY = 7", "READY_DELAY = 6", {"wake_up"}),
])
def test_broken_logic_fails_its_case(tmp_path, original, broken, checks):
    source = (ROOT / "rtl/gwalock_ctrl.sv").read_text()
    assert source.count(original) == 1
    result = run_on_copy(tmp_path, source.replace(original, broken))
    assert read_figures(result.stdout)["failures"] > 0
    assert checks <= failed_checks(result.stdout), result.stdout
    assert result.returncode == 0, result.stderr


def test_register_out_of_reset_is_unknown(tmp_path):
    result = run_with_patch(tmp_path, "ctrl_count_q_reset.patch")
    assert read_figures(result.stdout)["unknown_outputs"] > 0


def test_unknown_output_at_the_first_edge_is_counted(tmp_path):
    source = (ROOT / "rtl/gwalock_ctrl.sv").read_text()
    original = "            rstl <= 1'b0;\n"
    assert source.count(original) == 1
    result = run_on_copy(tmp_path, source.replace(original, ""))
    # rstl is unknown until the first rising edge after the release, and known from then on
    assert read_figures(result.stdout)["unknown_outputs"] == 1


def test_planted_frame_end_drop_is_caught(tmp_path):
    result = run_with_patch(tmp_path, "ctrl_frame_end_drop.patch")
    assert read_figures(result.stdout)["failures"] > 0
    assert "frame_end_priority" in failed_checks(result.stdout)


def test_logic_that_does_not_build_fails(tmp_path):
    source = (ROOT / "rtl/gwalock_ctrl.sv").read_text()
    result = run_on_copy(tmp_path, source.replace("endmodule", ""))
    assert result.returncode != 0
    with pytest.raises(ValueError):
        read_figures(result.stdout)


@pytest.mark.parametrize("patch", ["ctrl_count_q_reset.patch", "ctrl_frame_end_drop.patch"])
def test_fault_patches_say_so(patch):
    assert (FAULTS / patch).read_text().startswith("Deliberate test bug:")
