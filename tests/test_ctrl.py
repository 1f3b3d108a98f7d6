import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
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


def run_logic(*settings):
    return subprocess.run(["make", "-s", "-C", str(ROOT), "logic", *settings],
                          capture_output=True, text=True, timeout=600)


def test_testbench_and_reset_pass():
    result = run_logic()
    figures = read_figures(result.stdout)
    assert figures == {"failures": 0, "unknown_outputs": 0}, result.stdout
    assert result.returncode == 0, result.stderr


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


@pytest.mark.parametrize("original, broken", [
    # last decision of the frame left out of the count
    ("count_i <= acc_i + 9'(step_i);", "count_i <= acc_i;"),
    # decision at an inner ref_q edge stepped and counted
    ("if (!ref_q_edge) begin", "if (1'b1) begin"),
    # i decision at the frame's last edge dropped instead of counted
    ("count_i <= acc_i + 9'(step_i);", "count_i <= acc_i + (ref_i_edge ? 9'd0 : 9'(step_i));"),
    # an output left out of the reset
    ("            rstl <= 1'b0;\n", ""),
])
def test_broken_logic_fails(tmp_path, original, broken):
    source = (ROOT / "rtl/gwalock_ctrl.sv").read_text()
    assert original in source
    (tmp_path / "gwalock_ctrl.sv").write_text(source.replace(original, broken, 1))
    result = run_logic(f"RTL={tmp_path / 'gwalock_ctrl.sv'}", f"BUILD={tmp_path}")
    figures = read_figures(result.stdout)
    assert figures["failures"] + figures["unknown_outputs"] > 0
    assert result.returncode != 0
