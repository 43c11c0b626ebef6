import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "skew_detector.sv"


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", text, re.M)}


def copy_tree(tmp_path, change=None):
    """The reset test and the detector bench beside a copy of the RTL, with one edit."""
    project = tmp_path / "project"
    for folder in ("benches/reset", "benches/detector"):
        shutil.copytree(ROOT / folder, project / folder)
    (project / "rtl").mkdir(parents=True)
    source = RTL.read_text()
    if change is not None:
        old, new = change
        assert old in source, f"no {old!r} in the RTL"
        source = source.replace(old, new, 1)
    (project / "rtl" / "skew_detector.sv").write_text(source)
    return project


def run(script, folder, env=None):
    return subprocess.run(["bash", str(script), str(folder)], capture_output=True, text=True,
                          env=env, timeout=120)


def path_without(tmp_path, tools):
    """A PATH that holds the shell utilities the scripts use but none of the given tools."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    for tool in ("bash", "dirname", "mkdir", "cat", "grep"):
        found = shutil.which(tool)
        assert found, tool
        (bin_folder / tool).symlink_to(found)
    for tool in tools:
        assert not (bin_folder / tool).exists()
    return dict(os.environ, PATH=str(bin_folder))


def test_reset_outputs_known_at_mid_code(tmp_path):
    result = run(ROOT / "benches/reset/run.sh", tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"unknown_outputs": 0, "words_not_mid": 0}


def test_reset_counts_an_unreset_word(tmp_path):
    project = copy_tree(tmp_path, ("      trim <= MID_WORD;\n", ""))
    result = run(project / "benches/reset/run.sh", tmp_path / "run")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["unknown_outputs"] == 126
    assert found["words_not_mid"] > 0


def test_reset_counts_an_unreset_held(tmp_path):
    project = copy_tree(tmp_path, ("      held <= 1'b0;\n", ""))
    result = run(project / "benches/reset/run.sh", tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["unknown_outputs"] == 1


def test_reset_finds_a_word_off_mid_code(tmp_path):
    project = copy_tree(tmp_path, ("      trim <= MID_WORD;\n", "      trim <= MID_WORD >> 1;\n"))
    result = run(project / "benches/reset/run.sh", tmp_path / "run")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["unknown_outputs"] == 0
    assert found["words_not_mid"] > 0


@pytest.mark.parametrize("script", ["benches/reset/run.sh", "benches/detector/run.sh"])
def test_no_run_folder_fails(script):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(["bash", str(ROOT / script)], capture_output=True, text=True, env=env,
                            timeout=60)
    assert result.returncode != 0
    assert "no run folder" in result.stderr


@pytest.mark.parametrize("script, tool", [("benches/reset/run.sh", "iverilog"),
                                          ("benches/detector/run.sh", "verilator")])
def test_missing_simulator_fails(tmp_path, script, tool):
    result = run(ROOT / script, tmp_path / "run", env=path_without(tmp_path, [tool]))
    assert result.returncode != 0
    assert f"{tool} not found" in result.stderr


@pytest.mark.parametrize("script", ["benches/reset/run.sh", "benches/detector/run.sh"])
def test_garbled_rtl_fails(tmp_path, script):
    project = copy_tree(tmp_path, ("endmodule", ""))
    result = run(project / script, tmp_path / "run")
    assert result.returncode != 0
    assert "unknown_outputs =" not in result.stdout
    assert "failures =" not in result.stdout
