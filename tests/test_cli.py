import fnmatch
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from kelbit import cli

ROOT = Path(__file__).resolve().parent.parent


def pending_rows():
    return [line.split()[0] for line in (ROOT / "signoff/pending").read_text().split("\n") if line.strip()]


def test_no_command_prints_the_usage(capsys):
    assert cli.main([]) == 2
    assert capsys.readouterr().out.strip() == cli.USAGE


@pytest.mark.parametrize("flag", ["-h", "--help"])
def test_help_prints_the_usage(capsys, flag):
    assert cli.main([flag]) == 0
    assert capsys.readouterr().out.strip() == cli.USAGE


def test_usage_names_every_command():
    listed = re.fullmatch(r"usage: kelbit \{([a-z0-9,]+)\} \.\.\.", cli.USAGE).group(1).split(",")
    assert sorted(listed) == sorted([*cli.PENDING, *cli.BUILT])


def test_unknown_command_exits_with_the_usage(capsys):
    assert cli.main(["sise"]) == 2
    printed = capsys.readouterr()
    assert "kelbit: unknown command 'sise'" in printed.err
    assert cli.USAGE in printed.err
    assert printed.out == ""


def test_every_command_not_built_names_a_pending_row():
    for row in cli.PENDING.values():
        assert fnmatch.filter(pending_rows(), row)


def test_a_command_not_built_names_its_pending_row(capsys, monkeypatch):
    monkeypatch.setattr(cli, "PENDING", {"buffer": "kelbit:next:dac_buffer"})
    assert cli.main(["buffer", "--help"]) == 2
    assert "kelbit buffer is not built yet; see kelbit:next:dac_buffer in signoff/pending" in capsys.readouterr().err


def test_layout_refuses_a_missing_design_point(tmp_path):
    with pytest.raises(SystemExit) as stop:
        cli.main(["layout", str(tmp_path / "absent.json"), "-o", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef")])
    message = str(stop.value.code)
    assert message == f"kelbit layout: can't use the design point: {tmp_path / 'absent.json'}: design point file not found"
    assert message.count(str(tmp_path / "absent.json")) == 1
    assert not (tmp_path / "gds").exists()


def test_layout_without_design_point_prints_its_usage(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["layout"])
    assert stop.value.code == 2
    assert "usage: kelbit layout" in capsys.readouterr().err


def test_layout_draws_the_design_point(tmp_path, capsys):
    assert not cli.main(["layout", str(ROOT / "design/bitcell.json"), "-o", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef")])
    assert capsys.readouterr().out.startswith("bitcell ")
    assert sorted(path.name for path in (tmp_path / "gds").iterdir()) == [".made_by", "array8x8.gds", "bitcell.gds", "bitcell_strip.gds", "bitcell_tap.gds"]
    assert (tmp_path / "lef/array8x8.lef").is_file()
    assert (tmp_path / "lef/bitcell.lef").is_file()


def test_entry_point_is_the_cli():
    scripts = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["scripts"]
    assert scripts == {"kelbit": "kelbit.cli:main"}


def kelbit(*arguments):
    return subprocess.run([sys.executable, "-m", "kelbit.cli", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_module_exits_with_the_code_of_main(tmp_path):
    done = kelbit()
    assert (done.returncode, done.stdout.strip()) == (2, cli.USAGE)

    done = kelbit("dac", "--bits", "7")
    assert done.returncode == 1
    assert done.stderr == "kelbit dac: --bits 7: dac6 has 6 bits, the only width that the block supports\n"

    absent = tmp_path / "absent.json"
    done = kelbit("layout", str(absent), "-o", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef"))
    assert done.returncode == 1
    assert done.stderr == f"kelbit layout: can't use the design point: {absent}: design point file not found\n"
