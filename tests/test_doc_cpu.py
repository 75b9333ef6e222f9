# ------------------------------------------------------------------------------
# test_doc_cpu.py    CPU table of a sign-off run folder
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import cpu  # noqa: E402


def write(folder, path, text):
    log = folder / path / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_cpu_adds_up_each_bench_and_keeps_faults_apart(tmp_path):
    write(tmp_path, "spec/whole/tt_skew_ps_200.0", "n_count = 20\n# cpu 300.0 s\n")
    write(tmp_path, "spec/whole/ss_hot_skew_ps_200.0", "# cpu 420.5 s\n")
    write(tmp_path, "spec/clkq/tt", "clock_to_q_ps = 150\n# cpu 90.0 s\n")
    write(tmp_path, "faults/qn_link_column/spec/pairs/tt", "# cpu 1.5 s\n")
    found = cpu.cpu_times(tmp_path)
    assert found["", "whole"] == [pytest.approx(720.5), 2]
    assert found["", "clkq"] == [pytest.approx(90.0), 1]
    assert found["qn_link_column", "pairs"] == [pytest.approx(1.5), 1]
    assert ("", "pairs") not in found


def test_cpu_table_lists_the_largest_first(tmp_path, capsys):
    write(tmp_path, "spec/clkq/tt", "# cpu 60.0 s\n")
    write(tmp_path, "spec/whole/tt", "# cpu 600.0 s\n")
    cpu.main([str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].split("|")[2].strip() == "whole"
    assert lines[3].split("|")[2].strip() == "clkq"
    assert lines[-1] == "| all | | | 11.0 |"


@pytest.mark.parametrize("text", ["n_count = 20\n", "# cpu 1.0 s\n# cpu 2.0 s\n", "# cpu many s\n"])
def test_log_without_one_cpu_line_fails(tmp_path, text):
    write(tmp_path, "spec/whole/tt", text)
    with pytest.raises(SystemExit, match="cpu lines"):
        cpu.cpu_times(tmp_path)


def test_folder_without_logs_fails(tmp_path):
    with pytest.raises(SystemExit, match="no bench logs"):
        cpu.cpu_times(tmp_path)
