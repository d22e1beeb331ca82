"""The sampler without its output latch, for the decks that hold the samplers' clock"""
import pytest

import simlib
import tuning

CELL = """.subckt sampler vdd vss clk inp inn q qb
NM1 tail clk vdd vdd pmos_lvt l=20n nfin=36
NM10 dinp inp tail vdd pmos_lvt l=20n nfin=8
NM20 dinn inn tail vdd pmos_lvt l=20n nfin=8
x2 vss vdd outm qb q NOR2xp33_ASAP7_75t_L
x3 vss vdd outp q qb NOR2xp33_ASAP7_75t_L
Cwire0 tail 0 {cwire*wire}
.ends sampler
.subckt other a b
R1 a b 1k
.ends other
"""


def test_latch_gives_way_to_its_input_capacitance():
    text = tuning.held_sampler(CELL)
    lines = text.splitlines()
    assert lines[0] == ".subckt sampler_held vdd vss clk inp inn"
    assert lines[-1] == ".ends sampler_held"
    assert not any("NOR2" in line for line in lines)
    assert "clatch0 outm 0 0.3f" in lines and "clatch1 outp 0 0.3f" in lines
    # every other device of the cell stays as drawn, and nothing of the next cell comes along
    for device in ("NM1 ", "NM10 ", "NM20 ", "Cwire0 "):
        assert sum(line.startswith(device) for line in lines) == 1
    assert "R1 a b 1k" not in text


def test_a_cell_without_its_two_latch_gates_fails():
    with pytest.raises(simlib.SimulationError, match="holds 1"):
        tuning.held_sampler(CELL.replace("x3 vss vdd outp q qb NOR2xp33_ASAP7_75t_L\n", ""))
    with pytest.raises(simlib.SimulationError, match="defines no sampler"):
        tuning.held_sampler(CELL.replace("sampler", "latch"))


def test_held_samplers_carry_no_output_nets():
    lines = tuning.sampler_lines("samplerclk", held=True)
    samplers = [line.split() for line in lines if line.split()[-1] == tuning.HELD_SAMPLER]
    assert len(samplers) == len(tuning.SAMPLERS) + len(tuning.ANTIPHASE)
    assert all(len(fields) == 7 for fields in samplers)
    assert not any(line.split()[-1] == "sampler" for line in lines if line[:1] == "x")
    # the partners' sense latches start resolved, and no output latch is named
    ic = [line for line in lines if line.startswith(".ic")]
    assert len(ic) == 1 and "xanti0.outp" in ic[0] and "v(qi)" not in ic[0]
