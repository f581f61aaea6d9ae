import shutil

import pytest

from measure_signals import call, fails
from measure.icarus import main

COUNTER = """`timescale 1ns/1ps
module counter;
    int count = 0;
    initial begin
        repeat (3) count++;
        $display("count = %0d", count);
        $display("not a figure");
        $finish(0);
    end
endmodule
"""


@pytest.fixture(autouse=True)
def tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")


def test_figures_come_from_the_simulation(tmp_path, capsys):
    source = tmp_path / "counter.sv"
    source.write_text(COUNTER)
    result = call(main, [source, "--top", "counter", "--dir", tmp_path, "--expect", "count"], capsys)
    assert result == {"count": 3}


def test_broken_or_silent_benches_fail(tmp_path, capsys):
    source = tmp_path / "counter.sv"
    source.write_text(COUNTER)
    common = ["--top", "counter", "--dir", tmp_path]
    assert "printed no checks" in fails(main, [source] + common + ["--expect", "count,checks"], capsys)
    broken = tmp_path / "broken.sv"
    broken.write_text(COUNTER.replace("count++;", "count++"))
    assert "iverilog failed" in fails(main, [broken] + common + ["--expect", "count"], capsys)
    fatal = tmp_path / "fatal.sv"
    fatal.write_text(COUNTER.replace("$finish(0);", "$fatal(1);"))
    assert "vvp exited" in fails(main, [fatal] + common + ["--expect", "count"], capsys)
    twice = tmp_path / "twice.sv"
    twice.write_text(COUNTER.replace('$display("not a figure");', '$display("count = 4");'))
    assert "printed twice" in fails(main, [twice] + common + ["--expect", "count"], capsys)
    assert "no such file" in fails(main, [tmp_path / "none.sv"] + common + ["--expect", "count"], capsys)
