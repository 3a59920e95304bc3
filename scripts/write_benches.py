#!/usr/bin/env python3
"""Whole-path testbench writer"""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

PERIOD = 2.5e-9
FIRST_EDGE = 1.25e-9          # first rising clock edge at the source
FIRST_OPERATION_EDGE = 4      # two edges of reset, two of synchronous release
RESET_LOW = 2                 # cycles that a reset within a bench holds RST_N low
LONG_IDLE = 10                # cycles, longer than the auto-zero loop's settling from a rail
EDGE = 50e-12                 # rise and fall of every bench source
WORDLINE_DELAY = 0.15e-9      # WL_EN lags its clock edge by about this much
WRITE_PULSE = 1.1e-9          # whole WL_EN window, less the delay, for writes and full-swing reads
DECISION_TIME = 3 * PERIOD + 2.0e-9   # SAE rises at 3 T, DOUT is valid 2 ns later
ROWS = 16
ROW_ONE = 3                   # cell that holds 1 for the first read
ROW_ZERO = 12                 # cell that holds 0 for the first read
ROW_FULL_ONE = 0              # cell that holds 1 for a full-swing read
ROW_FULL_ZERO = 1             # cell that holds 0 for a full-swing read
SEARCH_STEPS = 14
HELD_WIDTH = 1e-9             # first search run, longer than any read needs


@dataclass
class Operation:
    kind: str                 # "read", "write", "idle" or "reset"
    row: int = 0
    value: int = 0            # data written, or data expected
    cycles: int = 4           # clock cycles before the next operation may start
    full: bool = False        # a read whose wordline stays on for the whole WL_EN window


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def start_times(operations):
    """Start of each operation, from the first edge that reset allows."""
    edge = FIRST_OPERATION_EDGE
    times = []
    for operation in operations:
        times.append(edge_time(edge))
        edge += operation.cycles
    return times


def end_time(operations):
    if operations[-1].kind not in ("read", "write"):
        raise ValueError("a bench must end with a read or a write")
    return start_times(operations)[-1] + 5 * PERIOD


def wordline_time(start):
    return start + 2 * PERIOD + WORDLINE_DELAY


def pwl(points, name, node):
    """PWL source from (time, level) steps; each change takes EDGE."""
    text = ["0 {}".format(points[0][1])]
    level = points[0][1]
    for time, new_level in points[1:]:
        if new_level == level:
            continue
        text.append(f"{time:.6g} {level}")
        text.append(f"{time + EDGE:.6g} {new_level}")
        level = new_level
    body = " ".join(text)
    return f"{name} {node} 0 pwl({body})"


def request_source(operations, kind, name, node):
    points = [(0, 0)]
    for operation, start in zip(operations, start_times(operations)):
        if operation.kind == kind:
            points += [(start - PERIOD / 2, "{vdd}"), (start + PERIOD / 2, 0)]
    return pwl(points, name, node)


def data_source(operations):
    """DIN holds the write data around the sampling edge only, then turns over."""
    points = [(0, 0)]
    for operation, start in zip(operations, start_times(operations)):
        if operation.kind != "write":
            continue
        level = "{vdd}" if operation.value else 0
        opposite = 0 if operation.value else "{vdd}"
        # Drop the return to 0 where the next write takes DIN at that same time
        if points[-1][0] >= start - PERIOD / 2:
            points.pop()
        points += [(start - PERIOD / 2, level), (start + PERIOD / 2, opposite), (start + 3.5 * PERIOD, 0)]
    return pwl(points, "vdin", "din_source")


def row_select_source(operations, row):
    points = [(0, 0)]
    for operation, start in zip(operations, start_times(operations)):
        if operation.kind in ("read", "write") and operation.row == row:
            points += [(start + PERIOD / 2, "{vdd}"), (start + 3.5 * PERIOD, 0)]
    return pwl(points, f"vrow{row}", f"row{row}")


def wordline_source(operations, row):
    """Wordline pulse from 2.0 T, with the searched width on reads."""
    text = ["0 0"]
    for operation, start in zip(operations, start_times(operations)):
        if operation.kind not in ("read", "write") or operation.row != row:
            continue
        rise = wordline_time(start)
        if operation.kind == "write" or operation.full:
            width = f"{WRITE_PULSE:.6g}"
        else:
            width = "width_one" if operation.value else "width_zero"
        text.append(f"{{{rise:.6g}}} 0 {{{rise + EDGE:.6g}}} {{vdd}}")
        text.append(f"{{{rise:.6g}+{width}}} {{vdd}} {{{rise + EDGE:.6g}+{width}}} 0")
    if len(text) == 1:
        text.append("1n 0")
    return f"vwordline{row} wordline_source{row} 0 pwl({' '.join(text)})"


def cell_initial_conditions(operations):
    """Start each cell opposite to its first write, or as its first read expects.

    The storage nodes are named as in the column's flat extraction (xcell0_q), because signoff
    maps a schematic name onto an extraction only for a drawn cell at the deck's top level, and
    ngspice stops on an initial condition of a node that does not exist.
    """
    lines = []
    for row in range(ROWS):
        first = next((operation for operation in operations
                      if operation.kind in ("read", "write") and operation.row == row), None)
        if first is None:
            value = 0
        elif first.kind == "write":
            value = 1 - first.value
        else:
            value = first.value
        high, low = ("{vdd}", "0") if value else ("0", "{vdd}")
        lines.append(f".ic v(xdut.xcolumn.xcell{row}_q)={high} v(xdut.xcolumn.xcell{row}_qb)={low}")
        lines.append(f".ic v(xdut.xdummy.xcell{row}_q)=0 v(xdut.xdummy.xcell{row}_qb)={{vdd}}")
    return lines


def reset_source(operations):
    """RST_N low from time zero and for each reset operation, each release between two edges."""
    points = [(0, 0), (edge_time(1) + PERIOD / 2, "{vdd}")]
    for operation, start in zip(operations, start_times(operations)):
        if operation.kind == "reset":
            points += [(start + PERIOD / 2, 0), (start + (RESET_LOW + 0.5) * PERIOD, "{vdd}")]
    return pwl(points, "vreset", "reset_source")


def header(title, searched, operations):
    lines = [
        title,
        "* Generated by scripts/write_benches.py, which is the file to edit.",
        ".include spice/column.spice",
        ".include spice/sense_amp.spice",
        ".include spice/bamvel.spice",
        ".param width_one=0.2n width_zero=0.2n",
        "* Solve with KLU, which ran the function bench 26 % and the read bench 12 % faster at tt, with the printed figures equal in six digits.",
        ".options klu",
        "vswing swing 0 {swing}" if searched else "",
        "",
        "* supplies: the IP, the sequencer, and the bench's own drivers",
        "vdd vdd 0 {vdd}",
        "vdd_sequencer vdd_sequencer 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "",
        "* clock and requests through kit buffers",
        f"vclock clock_source 0 pulse(0 {{vdd}} {FIRST_EDGE:.6g} {EDGE:.6g} {EDGE:.6g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
        "xclock clock_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4",
        reset_source(operations),
        "xreset reset_source 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2",
        "xread read_source 0 0 vbench vbench read sky130_fd_sc_hd__buf_2",
        "xwrite write_source 0 0 vbench vbench write sky130_fd_sc_hd__buf_2",
        "xdin din_source 0 0 vbench vbench din sky130_fd_sc_hd__buf_2",
        "",
        "* column 0 selected",
        "vlow low 0 0",
        "vhigh high 0 {vdd}",
        "xsel0 low 0 0 vbench vbench sel0 sky130_fd_sc_hd__inv_1",
        "xsel0_n high 0 0 vbench vbench sel0_n sky130_fd_sc_hd__inv_1",
        "xsel1 high 0 0 vbench vbench sel1 sky130_fd_sc_hd__inv_1",
        "xsel1_n low 0 0 vbench vbench sel1_n sky130_fd_sc_hd__inv_1",
    ]
    return lines


def row_driver(operations, searched):
    lines = ["", "* row driver"]
    for row in range(ROWS):
        if searched:
            lines.append(wordline_source(operations, row))
            lines.append(f"xwordline{row} wordline_source{row} 0 0 vbench vbench wl{row} sky130_fd_sc_hd__buf_2")
        else:
            lines.append(row_select_source(operations, row))
            lines.append(f"xwordline{row} wl_en row{row} 0 0 vbench vbench wl{row} sky130_fd_sc_hd__and2_2")
    return lines


def circuit(operations, searched):
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    lines = [
        request_source(operations, "read", "vread", "read_source"),
        request_source(operations, "write", "vwrite", "write_source"),
        data_source(operations),
    ]
    lines += row_driver(operations, searched)
    lines += [
        "",
        "* path, with a flop as the output load",
        f"xdut clk rst_n read write din sel0 sel0_n sel1 sel1_n {wordlines}",
        "+ wl_en dout dout_n vdd vdd_sequencer 0 bamvel",
        "xload clk dout 0 0 vdd vdd q_load sky130_fd_sc_hd__dfxtp_1",
        "",
        "* cells start in known states, and the output latch low",
    ]
    lines += cell_initial_conditions(operations)
    lines.append(".ic v(dout)=0 v(dout_n)={vdd}")
    return lines


def read_checks(operations):
    """Count reads whose DOUT differs from the data expected."""
    lines = ["let errors = 0", "let half = @vdd[dc] / 2"]
    for position, (operation, start) in enumerate(zip(operations, start_times(operations))):
        if operation.kind != "read":
            continue
        time = start + DECISION_TIME
        lines += [
            f"let dout_{position} = -1",
            f"meas tran dout_{position} find v(dout) at={time:.6g}",
            f"if dout_{position} < -0.5",
            f"  echo \"error: no DOUT for the read at {time:.6g} s\"",
            f"  let errors = errors + 100",
            "end",
            f"if dout_{position} {'<' if operation.value else '>'} half",
            "  let errors = errors + 1",
            f"  echo \"read {position} of row {operation.row} gave the wrong value\"",
            "end",
        ]
    return lines


def search_end(operations):
    """End of each search run: the bench's own end where its last operation is a searched read,
    so that the last run can be measured in place of a new one."""
    positions = search_positions(operations)
    if max(positions.values()) == len(operations) - 1:
        return end_time(operations)
    return start_times(operations)[max(positions.values())] + 4 * PERIOD


def search_positions(operations):
    """The first read of each value at the searched swing, whose swing the search sets."""
    positions = {}
    for value in (1, 0):
        positions[value] = next(position for position, operation in enumerate(operations)
                                if operation.kind == "read" and not operation.full and operation.value == value)
    return positions


def swing_search(operations):
    """Set each polarity's wordline width until the swing at SAE is within 1 mV of the target.

    The first run holds each wordline for HELD_WIDTH. The time from the wordline's rise through
    half the supply until its cell has made the target swing, plus the time that the held rate of
    swing at that point needs for the target once more, is the first width, because a pulse this
    short spends about half its width on its edges. The held rate also gives the second step.
    Later steps are secants on the last two runs, kept inside the bracket of widths below and
    above the target, with bisection where a secant leaves the bracket or its slope is not
    positive.
    """
    positions = search_positions(operations)
    starts = start_times(operations)
    names = {1: "one", 0: "zero"}
    lines = ["let target = @vswing[dc]", "let half = @vdd[dc] / 2"]
    for name in names.values():
        lines += [f"let width_{name}_now = {HELD_WIDTH:.6g}", f"let width_{name}_last = 0",
                  f"let swing_{name}_now = 0", f"let swing_{name}_last = 0", f"let rate_{name} = 0",
                  f"let first_{name} = 0",
                  f"let low_{name} = 0", f"let high_{name} = 0", f"let found_low_{name} = 0",
                  f"let found_high_{name} = 0"]
    lines += [
        "let converged = 0",
        "let step = 0",
        f"while (step < {SEARCH_STEPS}) & (converged = 0)",
        "  alterparam width_one = $&width_one_now",
        "  alterparam width_zero = $&width_zero_now",
        "  reset",
        f"  tran 50p {search_end(operations):.6g}",
        "  let bitline_difference = v(xdut.bl0) - v(xdut.blb0)",
    ]
    for value, name in names.items():
        operation = operations[positions[value]]
        rise = 1 + sum(1 for earlier in operations[:positions[value]] if earlier.kind == "read")
        wordline = wordline_time(starts[positions[value]])
        lines += [
            f"  let sae_{name} = -1",
            f"  meas tran sae_{name} when v(xdut.sae)=half rise={rise}",
            f"  if sae_{name} < -0.5",
            "    echo \"error: SAE did not rise\"",
            "    break",
            "  end",
            f"  meas tran difference_{name} find bitline_difference at=$&sae_{name}",
            f"  meas tran before_{name} find bitline_difference at={wordline:.6g}",
            f"  let swing_{name}_now = abs(difference_{name} - before_{name})",
            "",
            "  * held run: first width and rate of swing",
            "  if step = 0",
            f"    let change_{name} = abs(bitline_difference - before_{name})",
            f"    let change_rate_{name} = deriv(change_{name})",
            f"    let up_{name} = -1",
            f"    let reached_{name} = -1",
            f"    meas tran up_{name} when v(wl{operation.row})=half rise=1 from={wordline:.6g}",
            f"    meas tran reached_{name} when change_{name}=target cross=1 from={wordline:.6g} to=$&sae_{name}",
            f"    if (up_{name} < 0) | (reached_{name} < up_{name})",
            f"      echo \"error: the held wordline of row {operation.row} did not make the swing\"",
            "      break",
            "    end",
            f"    meas tran held_rate_{name} find change_rate_{name} at=$&reached_{name}",
            f"    let rate_{name} = held_rate_{name}",
            f"    let first_{name} = 2 * (reached_{name} - up_{name})",
            f"    if rate_{name} > 0",
            f"      let first_{name} = reached_{name} - up_{name} + target / rate_{name}",
            "    end",
            "  end",
        ]
    lines += [
        "  echo \"search $&step: widths $&width_one_now s and $&width_zero_now s, swings $&swing_one_now V and $&swing_zero_now V\"",
        "  if abs(swing_one_now - target) < 1e-3",
        "    if abs(swing_zero_now - target) < 1e-3",
        "      let converged = 1",
        "    end",
        "  end",
    ]
    for name in names.values():
        lines += [
            f"  if abs(swing_{name}_now - target) >= 1e-3",
            "",
            "    * bracket",
            f"    if swing_{name}_now < target",
            f"      let low_{name} = width_{name}_now",
            f"      let found_low_{name} = 1",
            "    else",
            f"      let high_{name} = width_{name}_now",
            f"      let found_high_{name} = 1",
            "    end",
            "",
            "    * held width first, then the held rate, then secants",
            f"    let next = first_{name}",
            "    if step > 0",
            f"      let slope = rate_{name}",
            "      if step > 1",
            f"        let slope = (swing_{name}_now - swing_{name}_last) / (width_{name}_now - width_{name}_last)",
            "      end",
            f"      let next = width_{name}_now * 2",
            f"      if swing_{name}_now > target",
            f"        let next = width_{name}_now / 2",
            "      end",
            "      if slope > 0",
            f"        let next = width_{name}_now + (target - swing_{name}_now) / slope",
            "      end",
            "    end",
            "",
            "    * bisect where the step leaves the bracket",
            f"    if found_low_{name} & found_high_{name}",
            f"      let span = high_{name} - low_{name}",
            f"      if (next <= low_{name}) | (next >= high_{name})",
            f"        let next = low_{name} + 0.5 * span",
            "      end",
            "    end",
            f"    let width_{name}_last = width_{name}_now",
            f"    let swing_{name}_last = swing_{name}_now",
            f"    let width_{name}_now = next",
            "  end",
        ]
    lines += [
        "  let step = step + 1",
        "end",
        "if converged = 0",
        "  echo \"error: the wordline search did not reach the swing\"",
        "end",
    ]
    return lines


@dataclass
class Bench:
    name: str
    title: str
    operations: list
    searched: bool


def read_cycle(row, value):
    return Operation("read", row, value)


def full_read_cycle(row, value):
    return Operation("read", row, value, full=True)


def write_cycle(row, value):
    return Operation("write", row, value)


def idle(cycles):
    return Operation("idle", cycles=cycles)


def reset():
    """RST_N low for RESET_LOW cycles, then its synchronous release."""
    return Operation("reset", cycles=RESET_LOW + 3)


def function_operations(rows):
    operations = [write_cycle(row, (index + 1) % 2) for index, row in enumerate(rows)]
    operations += [read_cycle(row, (index + 1) % 2) for index, row in enumerate(rows)]
    operations += [write_cycle(row, index % 2) for index, row in enumerate(rows)]
    operations += [read_cycle(row, index % 2) for index, row in enumerate(rows)]
    return operations


def gapped_function_operations(rows):
    """Writes and reads with idle gaps of one cycle and of a long idle after each kind, and a read
    right after a reset."""
    operations = [write_cycle(row, (index + 1) % 2) for index, row in enumerate(rows)]
    operations.append(idle(1))
    operations += [read_cycle(row, (index + 1) % 2) for index, row in enumerate(rows)]
    operations.append(idle(LONG_IDLE))
    operations += [write_cycle(row, index % 2) for index, row in enumerate(rows)]
    operations.append(idle(LONG_IDLE))
    operations += [read_cycle(row, index % 2) for index, row in enumerate(rows[:2])]
    operations.append(idle(1))
    operations += [read_cycle(row, index % 2) for index, row in enumerate(rows[2:], 2)]
    operations.append(reset())
    operations.append(read_cycle(rows[0], 0))
    return operations


def read_operations():
    """Reads of both values, each after a reset, a read and a write, back to back, after one idle
    cycle and after a long idle."""
    one, zero = ROW_ONE, ROW_ZERO
    return [
        read_cycle(one, 1),
        read_cycle(zero, 0),
        write_cycle(one, 0),
        read_cycle(one, 0),
        read_cycle(one, 0),
        write_cycle(zero, 1),
        read_cycle(zero, 1),
        read_cycle(zero, 1),
        read_cycle(one, 0),
        idle(1),
        read_cycle(zero, 1),
        idle(1),
        read_cycle(one, 0),
        write_cycle(one, 1),
        idle(1),
        read_cycle(one, 1),
        write_cycle(zero, 0),
        idle(1),
        read_cycle(zero, 0),
        idle(LONG_IDLE),
        read_cycle(one, 1),
        idle(LONG_IDLE),
        read_cycle(zero, 0),
        write_cycle(one, 0),
        idle(LONG_IDLE),
        read_cycle(one, 0),
        write_cycle(zero, 1),
        idle(LONG_IDLE),
        read_cycle(zero, 1),
        reset(),
        read_cycle(one, 0),
    ]


def pair_operations():
    return [read_cycle(ROW_ONE, 1), read_cycle(ROW_ZERO, 0)]


def kickback_operations():
    """A read of each value at the searched swing after a full-swing read of the same value, one
    idle cycle after it for 1 and back to back for 0."""
    return [full_read_cycle(ROW_FULL_ONE, 1), idle(1), read_cycle(ROW_ONE, 1),
            full_read_cycle(ROW_FULL_ZERO, 0), read_cycle(ROW_ZERO, 0)]


def control(bench):
    operations = bench.operations
    lines = ["", ".control", "save v(dout) v(xdut.sae) v(xdut.bl0) v(xdut.blb0) v(xdut.pre_n) v(xdut.we)"
             " v(xdut.xsense.inp) v(xdut.xsense.inn) v(xdut.xsense.outp) v(xdut.xsense.outn) i(vdd)"]
    if bench.searched:
        lines += swing_search(operations)
    else:
        lines.append("let half = @vdd[dc] / 2")
    measures = []
    if not bench.searched:
        measures.append(f"tran 50p {end_time(operations):.6g}")
    elif search_end(operations) < end_time(operations):
        # Run the whole bench with the widths found
        measures += ["alterparam width_one = $&width_one_now", "alterparam width_zero = $&width_zero_now",
                     "reset", f"tran 50p {end_time(operations):.6g}"]
    measures += getattr(sys.modules[__name__], f"measure_{bench.name}")(operations)
    if bench.searched:
        # Print no figure unless the swing was reached
        lines.append("if converged")
        lines += ["  " + line for line in measures]
        lines.append("end")
    else:
        lines += measures
    lines += [".endc", ".end"]
    return lines


def searched_reads(operations):
    """(rise, start) of each read at the searched swing, where rise counts SAE's rising edges over
    every read, full-swing reads included."""
    rise = 0
    for operation, start in zip(operations, start_times(operations)):
        if operation.kind != "read":
            continue
        rise += 1
        if not operation.full:
            yield rise, start


def measure_swings(operations):
    """Print the swing that each read's cell develops from its wordline to SAE, in mV, for the
    reads at the searched swing."""
    lines = ["let bitline_difference = v(xdut.bl0) - v(xdut.blb0)"]
    for rise, start in searched_reads(operations):
        lines += [
            f"meas tran sae_time_{rise} when v(xdut.sae)=half rise={rise}",
            f"meas tran swing_{rise} find bitline_difference at=$&sae_time_{rise}",
            f"meas tran before_{rise} find bitline_difference at={wordline_time(start):.6g}",
            f"let swing_mv_{rise} = abs(swing_{rise} - before_{rise}) * 1e3",
            f"echo \"swing_mv = $&swing_mv_{rise}\"",
        ]
    return lines


def keep_extreme(extreme, value, comparison):
    """Control lines that replace extreme by value where value is beyond it."""
    return [f"if {value} {comparison} {extreme}", f"  let {extreme} = {value}", "end"]


def measure_function(operations):
    """Count wrong reads, and print how far the gate nodes move while a write swings the bitlines."""
    lines = read_checks(operations)
    lines += ["let gate_min = 10", "let gate_max = -10"]
    for position, (operation, start) in enumerate(zip(operations, start_times(operations))):
        if operation.kind != "write":
            continue
        # Skip the first half cycle, where the gate still recovers from the read before
        begin = start + PERIOD / 2
        end = start + 4.5 * PERIOD
        for gate in ("inp", "inn"):
            lines += [
                f"meas tran low_{gate}_{position} min v(xdut.xsense.{gate}) from={begin:.6g} to={end:.6g}",
                f"meas tran high_{gate}_{position} max v(xdut.xsense.{gate}) from={begin:.6g} to={end:.6g}",
            ]
            lines += keep_extreme("gate_min", f"low_{gate}_{position}", "<")
            lines += keep_extreme("gate_max", f"high_{gate}_{position}", ">")
    lines += measure_idle_current(operations)
    lines += [
        "echo \"gate_min_v = $&gate_min\"",
        "echo \"gate_max_v = $&gate_max\"",
        "echo \"errors = $&errors\"",
    ]
    return lines


def measure_idle_current(operations):
    """Mean supply current over the last LONG_IDLE - 4 cycles of each long idle, in uA."""
    lines = []
    for position, (operation, start) in enumerate(zip(operations, start_times(operations))):
        if operation.kind != "idle" or operation.cycles < LONG_IDLE:
            continue
        begin = start + 4 * PERIOD
        end = start + operation.cycles * PERIOD
        lines += [
            f"meas tran idle_charge_{position} integ i(vdd) from={begin:.6g} to={end:.6g}",
            f"let idle_current_ua = -idle_charge_{position} / {end - begin:.6g} * 1e6",
            "echo \"idle_current_ua = $&idle_current_ua\"",
        ]
    return lines


def measure_pattern(operations):
    return read_checks(operations) + ["echo \"errors = $&errors\""]


def measure_read(operations):
    return measure_swings(operations) + read_checks(operations) + ["echo \"errors = $&errors\""]


def measure_delay(operations):
    lines = measure_swings(operations) + read_checks(operations)
    lines += [
        "if errors > 0",
        "  echo \"error: a read failed, so there is no delay to measure\"",
        "else",
        "  meas tran delay_rise trig v(xdut.sae) val=half rise=1 targ v(dout) val=half rise=1",
        "  meas tran delay_fall trig v(xdut.sae) val=half rise=2 targ v(dout) val=half fall=1",
        "  let latch_input_common = (v(xdut.xsense.outp) + v(xdut.xsense.outn)) / 2",
        "  meas tran latch_input_common_v find latch_input_common at=$&sae_time_1",
        "  if delay_rise <= 0 | delay_fall <= 0",
        "    echo \"error: DOUT moved before SAE, so the delay is not a decision time\"",
        "  else",
        "    let delay_ns = delay_rise * 1e9",
        "    if delay_fall > delay_rise",
        "      let delay_ns = delay_fall * 1e9",
        "    end",
        "    echo \"delay_ns = $&delay_ns\"",
        "  end",
        "end",
    ]
    return lines


def measure_kickback(operations):
    """Largest move of the cell-side bitlines in each read at the searched swing while they float
    and no wordline is on: the move of BL0 - BLB0 from PRE_N rising to the wordline, which leaves
    out the common step of the PRE_N edge, and the move of either line from SAE rising to PRE_N
    falling."""
    lines = measure_swings(operations)
    lines += [
        "* Start the first window where PRE_N has risen, and end the second where it starts to fall,",
        "* so that the precharge devices conduct in neither",
        "let precharge_level = 0.9 * @vdd[dc]",
        "let floating = 0",
        "let sensing = 0",
        "let edges_found = 1",
    ]
    for rise, start in searched_reads(operations):
        wordline = wordline_time(start)
        lines += [
            f"let released_{rise} = -1",
            f"meas tran released_{rise} when v(xdut.pre_n)=$&precharge_level rise=1 from={start:.6g} to={wordline:.6g}",
            f"let precharge_{rise} = -1",
            f"meas tran precharge_{rise} when v(xdut.pre_n)=$&precharge_level fall=1 from=$&sae_time_{rise}",
            f"if (released_{rise} < 0) | (precharge_{rise} < 0)",
            f"  echo \"error: PRE_N has no release before the wordline or no fall after SAE in read {rise}\"",
            "  let edges_found = 0",
            "else",
            f"  meas tran difference_start_{rise} find bitline_difference at=$&released_{rise}",
            f"  let excursion_difference = abs(bitline_difference - difference_start_{rise})",
            f"  meas tran peak_difference_{rise} max excursion_difference from=$&released_{rise} to={wordline:.6g}",
        ]
        lines += ["  " + line for line in keep_extreme("floating", f"peak_difference_{rise}", ">")]
        lines += [
            f"  meas tran bl_start_{rise} find v(xdut.bl0) at=$&sae_time_{rise}",
            f"  meas tran blb_start_{rise} find v(xdut.blb0) at=$&sae_time_{rise}",
        ]
        for line in ("bl", "blb"):
            lines += [
                f"  let excursion_{line} = abs(v(xdut.{line}0) - {line}_start_{rise})",
                f"  meas tran peak_{line}_{rise} max excursion_{line} from=$&sae_time_{rise} to=$&precharge_{rise}",
            ]
            lines += ["  " + line for line in keep_extreme("sensing", f"peak_{line}_{rise}", ">")]
        lines.append("end")
    lines += [
        "if edges_found",
        "  let before_wordline_mv = floating * 1e3",
        "  let after_sae_mv = sensing * 1e3",
        "  let peak_mv = before_wordline_mv",
    ]
    lines += ["  " + line for line in keep_extreme("peak_mv", "after_sae_mv", ">")]
    lines += ["  echo \"before_wordline_mv = $&before_wordline_mv\"", "  echo \"after_sae_mv = $&after_sae_mv\"",
              "  echo \"peak_mv = $&peak_mv\"", "end"]
    return lines


def measure_energy(operations):
    start = start_times(operations)[1]
    return measure_swings(operations) + [
        f"meas tran charge integ i(vdd) from={start:.6g} to={start + 4 * PERIOD:.6g}",
        "let energy_pj = -charge * @vdd[dc] * 1e12",
        "echo \"energy_pj = $&energy_pj\"",
    ]


measure_energy_window = measure_energy


def benches():
    return [
        Bench("function", "Write and read back four words with idle gaps and a reset at every corner",
              gapped_function_operations([0, 5, 10, 15]), False),
        Bench("pattern", "Write and read back every word, both values", function_operations(list(range(ROWS))), False),
        Bench("read", "Reads at the searched bitline swing after writes and back to back", read_operations(), True),
        Bench("delay", "Sense-enable to output delay at the searched swing", pair_operations(), True),
        Bench("kickback", "Bitline kickback at the cell side of the mux after full-swing reads", kickback_operations(), True),
        Bench("energy", "Energy per read at the searched swing", pair_operations(), True),
        Bench("energy_window", "Energy per read with the sequencer's whole wordline window", pair_operations(), False),
    ]


def write_bench(bench, folder):
    lines = header(bench.title, bench.searched, bench.operations) + circuit(bench.operations, bench.searched) + control(bench)
    path = folder / f"{bench.name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=Path("benches"))
    arguments = parser.parse_args(argv)
    arguments.output.mkdir(parents=True, exist_ok=True)
    for bench in benches():
        path = write_bench(bench, arguments.output)
        print(f"wrote {path} ({len(bench.operations)} operations)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
