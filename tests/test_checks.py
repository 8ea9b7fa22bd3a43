import pytest

from juro.checks import latchup, ring


@pytest.mark.parametrize("check", [ring, latchup], ids=["ring", "latchup"])
def test_garbled_and_missing_files_fail(check, tmp_path, capsys):
    garbled = tmp_path / "juro_npn_x4.gds"
    garbled.write_bytes(b"not a stream file\n")
    assert "cannot read the GDS" in check.check_file(garbled)[0]
    assert "cannot read the GDS" in check.check_file(tmp_path / "absent.gds")[0]
    assert check.main([str(garbled)]) == 1
    assert "cannot read" in capsys.readouterr().out


@pytest.mark.parametrize("check", [ring, latchup], ids=["ring", "latchup"])
def test_one_failing_file_fails_the_run(check, built, capsys):
    good = built / "gds" / "juro_npn_x4.gds"
    assert check.main([str(good)]) == 0
    assert check.main([str(good), str(built / "gds" / "absent.gds")]) == 1
    out = capsys.readouterr().out
    assert "juro_npn_x4: " in out and "cannot read the GDS" in out
