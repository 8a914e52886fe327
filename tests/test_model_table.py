"""Model table printing."""
import json
import shutil
import subprocess
import sys

SCRIPT = "scripts/model_table.py"


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)


def test_table_prints_model_and_transistors(tmp_path):
    shutil.copy("tests/cases/model/tt.json", tmp_path / "parameters.json")
    (tmp_path / "transistors.json").write_text(json.dumps([{"code": 0, "frequency_hz": 2.4e9}]))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    code0 = [line for line in result.stdout.splitlines() if line.split()[:1] == ["0"]][0]
    # the transistor column is doubled, 2.4 GHz of tank is 4.8 GHz at clk2x
    assert code0.split()[-1] == "4.8000"
    assert len(result.stdout.splitlines()) == 18


def test_garbled_transistors_fail(tmp_path):
    shutil.copy("tests/cases/model/tt.json", tmp_path / "parameters.json")
    (tmp_path / "transistors.json").write_text("[{\"code\": 0}")
    assert run(tmp_path).returncode != 0


def test_missing_parameters_fail(tmp_path):
    (tmp_path / "transistors.json").write_text("[]")
    assert run(tmp_path).returncode != 0
