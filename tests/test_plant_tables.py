"""Plant table stamps"""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import plant_tables  # noqa: E402

INPUTS = ["benches/model.py", "basalt_tick/spice.py", "basalt_tick/corners.py", "signoff/basalt_tick.limits.toml",
          "cells/dco.sp", "model/blocks.py"]
SOURCE = ROOT / "tests" / "cases" / "logic_parameters_tt.json"


def parameters(corner):
    """A valid parameter file of a corner, without any stamp."""
    data = json.loads(SOURCE.read_text())
    data["corner"] = corner
    data["extra"] = {key: value for key, value in data["extra"].items() if key not in ("stamp", "generated")}
    return data


def stamped_table(root, corner, names=INPUTS):
    data = parameters(corner)
    data["extra"]["generated"] = plant_tables.GENERATED
    data["extra"]["stamp"] = plant_tables.stamp(data, names, root, corner)
    path = Path(root) / "tests" / "cases" / f"logic_parameters_{corner}.json"
    plant_tables.write_table(data, path)
    return path


@pytest.fixture
def tree(tmp_path):
    """A copy of the committed tree with freshly stamped tables at tt, ss and ff."""
    files = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    copy = tmp_path / "tree"
    for name in files:
        source = ROOT / name
        if source.is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, copy / name)
    for corner in plant_tables.CORNERS:
        stamped_table(copy, corner)
    return copy


def check(copy):
    """The copy's own logic bench asked to check its tables."""
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    process = subprocess.run([sys.executable, str(copy / "benches" / "logic.py"), "--check-tables"], cwd=copy,
                             capture_output=True, text=True, env=environment)
    print(process.stdout + process.stderr)
    return process.returncode, process.stdout + process.stderr


# the logic bench on a copy of the tree
def test_unchanged_copy_is_accepted(tree):
    print("a copy with tables stamped from its own files")
    status, output = check(tree)
    assert status == 0
    assert output.count("matches its stamp") == 3


def test_changed_bench_file_is_refused(tree):
    print("one line added to the model bench after the tables were made")
    path = tree / "benches" / "model.py"
    path.write_text(path.read_text() + "\n")
    status, output = check(tree)
    assert status == 1
    assert "logic_parameters_tt.json is stale: benches/model.py changed" in output


def test_changed_corner_setting_is_refused(tree):
    print("the supply of tt raised from 0.70 to 0.71 V in the corner table")
    path = tree / "signoff" / "basalt_tick.limits.toml"
    text = path.read_text()
    assert text.count("vdd = 0.70\n") == 1
    path.write_text(text.replace("vdd = 0.70\n", "vdd = 0.71\n"))
    status, output = check(tree)
    assert status == 1
    assert "the settings of corner tt changed" in output
    assert "signoff/basalt_tick.limits.toml changed" in output


def test_missing_input_is_refused(tree):
    print("a stamped cell file removed")
    (tree / "cells" / "dco.sp").unlink()
    status, output = check(tree)
    assert status == 1 and "cells/dco.sp is missing" in output


def test_table_without_stamp_is_refused(tree):
    print("a table copied straight from the model bench")
    path = tree / "tests" / "cases" / "logic_parameters_ss.json"
    plant_tables.write_table(parameters("ss"), path)
    status, output = check(tree)
    assert status == 1 and "logic_parameters_ss.json has no stamp" in output


def test_edited_parameter_is_refused(tree):
    print("the TDC step of ff doubled by hand after the table was made")
    path = tree / "tests" / "cases" / "logic_parameters_ff.json"
    data = json.loads(path.read_text())
    data["tdc_step_s"] *= 2
    path.write_text(json.dumps(data))
    status, output = check(tree)
    assert status == 1 and "parameters of logic_parameters_ff.json were edited" in output


def test_edited_input_list_is_refused(tree):
    print("an input dropped from the stamp by hand")
    path = tree / "tests" / "cases" / "logic_parameters_tt.json"
    data = json.loads(path.read_text())
    del data["extra"]["stamp"]["inputs"]["benches/model.py"]
    path.write_text(json.dumps(data))
    status, output = check(tree)
    assert status == 1 and "input list of logic_parameters_tt.json does not match" in output


def test_garbled_table_is_refused(tree):
    print("a table cut short")
    path = tree / "tests" / "cases" / "logic_parameters_tt.json"
    path.write_text(path.read_text()[:200])
    status, output = check(tree)
    assert status == 1 and "logic_parameters_tt.json can't be read" in output


def test_committed_tables_match_the_tree():
    print("the tables in tests/cases against the files they were made from")
    for corner in plant_tables.CORNERS:
        path = ROOT / "tests" / "cases" / f"logic_parameters_{corner}.json"
        assert plant_tables.stale(path, ROOT) == [], corner


# the table keeps every field
def test_table_carries_every_field_of_the_parameter_file(tmp_path):
    print("a parameter file with a field the table writer has never seen")
    data = parameters("tt")
    data["extra"]["ring_vreg_response"] = {"kvreg_hz_per_v": 4.5e9}
    source = tmp_path / "model_parameters.json"
    source.write_text(json.dumps(data))
    table = plant_tables.table(source, "tt", INPUTS, "a named run", ROOT)
    for key, value in data.items():
        if key != "extra":
            assert table[key] == value
    assert table["extra"]["ring_vreg_response"] == {"kvreg_hz_per_v": 4.5e9}
    assert table["extra"]["source"] == "written by benches/model.py in the run a named run"
    assert "Generated by benches/plant_tables.py" in table["extra"]["generated"]
    with pytest.raises(plant_tables.TableError, match="corner"):
        plant_tables.table(source, "ss", INPUTS, "a named run", ROOT)


# the tracer and the traced inputs
def test_tracer_records_reads_writes_and_modules(tmp_path):
    print("a script that imports a module, reads a cell and writes a deck")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "ring.sp").write_text("* ring\n")
    (tmp_path / "helper.py").write_text("VALUE = 3\n")
    script = tmp_path / "bench.py"
    script.write_text("import sys\nsys.path.insert(0, sys.argv[1])\nimport helper\n"
                      "from pathlib import Path\ntext = (Path(sys.argv[1]) / 'cells' / 'ring.sp').read_text()\n"
                      "(Path(sys.argv[1]) / 'build').mkdir()\n"
                      "(Path(sys.argv[1]) / 'build' / 'run.sp').write_text(text)\n")
    trace = tmp_path / "trace.json"
    subprocess.run([sys.executable, "-c", plant_tables.TRACER, str(trace), str(script), str(tmp_path)], check=True)
    data = json.loads(trace.read_text())
    assert str(tmp_path / "cells" / "ring.sp") in data["read"]
    assert str(tmp_path / "build" / "run.sp") in data["written"]
    assert str(tmp_path / "helper.py") in data["modules"]
    assert plant_tables.traced_inputs(data, tmp_path) == ["bench.py", "cells/ring.sp", "helper.py"]


def test_traced_inputs_follow_deck_includes(tmp_path, monkeypatch):
    print("a written deck that includes a cell and a header, which include a second cell and a kit model")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    kit = tmp_path / "pdk" / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    kit.parent.mkdir(parents=True)
    kit.write_text("* model\n")
    (tmp_path / "pdk" / "bsimcmg.osdi").write_text("")
    root = tmp_path / "tree"
    (root / "cells").mkdir(parents=True)
    (root / "cells" / "ring.sp").write_text("* ring\n.include stage.sp\n")
    (root / "cells" / "stage.sp").write_text("* stage\n")
    run = root / "build" / "run"
    run.mkdir(parents=True)
    (run / "deck.sp").write_text(f"* deck\n.include {root / 'cells' / 'ring.sp'}\n.include header.spice\n")
    (run / "header.spice").write_text(f"* tt\n.include {kit}\n")
    (run / ".spiceinit").write_text(f"set num_threads=1\nosdi {tmp_path / 'pdk' / 'bsimcmg.osdi'}\n")
    trace = {"read": [], "written": [str(run / "deck.sp"), str(run / "header.spice"), str(run / ".spiceinit")],
             "modules": ["/usr/lib/python3/json/__init__.py"]}
    assert plant_tables.traced_inputs(trace, root) == ["$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm",
                                                       "$PDK_ROOT/bsimcmg.osdi", "cells/ring.sp", "cells/stage.sp"]


def test_traced_inputs_fail_on_a_missing_include(tmp_path):
    print("a deck that includes a cell file that is not there")
    run = tmp_path / "build"
    run.mkdir()
    (run / "deck.sp").write_text(f".include {tmp_path / 'cells' / 'gone.sp'}\n")
    with pytest.raises(plant_tables.TableError, match="cells/gone.sp"):
        plant_tables.traced_inputs({"read": [], "written": [str(run / "deck.sp")], "modules": []}, tmp_path)


def test_input_names_keep_the_tree_and_the_kit_only(tmp_path):
    assert plant_tables.input_name(tmp_path / "model" / "loop.py", tmp_path) == "model/loop.py"
    assert plant_tables.input_name(tmp_path / "build" / "model" / "tt" / "header.spice", tmp_path) is None
    assert plant_tables.input_name(tmp_path / "model" / "__pycache__" / "loop.pyc", tmp_path) is None
    assert plant_tables.input_name("/usr/lib/python3/json/__init__.py", tmp_path) is None
    assert plant_tables.input_name(plant_tables.pdk_root() / "asap7" / "x.pm", tmp_path) == "$PDK_ROOT/asap7/x.pm"
