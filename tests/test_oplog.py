import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("oplog", ROOT / "benches" / "oplog.py")
oplog = importlib.util.module_from_spec(spec)
spec.loader.exec_module(oplog)


def run(tmp_path, text):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    return oplog.main({"SIGNOFF_DIR": str(tmp_path)})


def test_clean_log_passes(tmp_path, capsys):
    assert run(tmp_path, "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n") == 0
    assert "op_fallbacks = 0" in capsys.readouterr().out


def test_fallback_voids_the_run(tmp_path, capsys):
    text = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    assert run(tmp_path, text) == 1
    assert "op_fallbacks = 1" in capsys.readouterr().out


def test_missing_log_fails(tmp_path):
    assert run(tmp_path, None) == 1
