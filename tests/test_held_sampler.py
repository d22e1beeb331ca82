"""The sampler without its output latch and the buffer's first stage, for the tuning and preset decks"""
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
    with pytest.raises(simlib.SimulationError, match="defines 0 sampler"):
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


BUFFER = """.subckt outbuf vdd vring vss in inb out
NM1 mid in vdd vdd pmos_lvt l=20n nfin=2
NM2 mid in vss vss nmos_lvt l=20n nfin=2
NM3 midb inb vdd vdd pmos_lvt l=20n nfin=2
NM4 midb inb vss vss nmos_lvt l=20n nfin=2
NM5 mid midb vdd vdd pmos_lvt l=40n nfin=1
NM9 out mid vdd vdd pmos_lvt l=20n nfin=6
NM10 out mid vss vss nmos_lvt l=20n nfin=4
NM11 dummy midb vdd vdd pmos_lvt l=20n nfin=6
NM12 dummy midb vss vss nmos_lvt l=20n nfin=4
NM13 out dummy vdd vdd pmos_lvt l=20n nfin=2
NM14 out dummy vss vss nmos_lvt l=20n nfin=2
NM15 dummy out vdd vdd pmos_lvt l=20n nfin=2
NM16 dummy out vss vss nmos_lvt l=20n nfin=2
C1 dummy vss {20f*cspread}
Cwire0 mid 0 {cwire*wire}
Cwire2 dummy 0 {cwire*wire}
.ends outbuf
"""


def test_ring_buffer_keeps_the_first_stage_and_loads_it_as_the_second_did():
    lines = tuning.ring_buffer(BUFFER).splitlines()
    assert lines[0] == ".subckt outbuf_ring vdd vring vss in inb out" and lines[-1] == ".ends outbuf_ring"
    for device in ("NM1 ", "NM2 ", "NM3 ", "NM4 ", "NM5 ", "Cwire0 "):
        assert sum(line.startswith(device) for line in lines) == 1
    assert not any(line.split()[0] in ("NM9", "NM12", "NM16", "C1", "Cwire2") for line in lines[1:-1])
    assert "cstage2_mid mid 0 0.58f" in lines and "cstage2_midb midb 0 0.58f" in lines


def test_a_buffer_with_another_second_stage_fails():
    with pytest.raises(simlib.SimulationError, match="7 transistors"):
        tuning.ring_buffer(BUFFER.replace("NM16 dummy out vss vss nmos_lvt l=20n nfin=2\n", ""))


class _Corner:
    """Just enough of a corner for tuning.deck to reach its checks"""
    vdd = 0.7
    merged = None
    netlist = None

    def includes(self):
        return ".include header.spice\n"


def test_held_samplers_refuse_released_partners():
    # the released partners are drawn with the whole cell, so a held deck must not pretend otherwise
    with pytest.raises(simlib.SimulationError, match="cannot be released"):
        tuning.deck(_Corner(), "kit.spice", "test", {}, 1e-9, "out.txt", held=True, release_partners=True)
