#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_fit  # noqa: E402

PERIOD = 40e-9
FIRST_EDGE = 20e-9
DRIVER_EDGE = 100e-12  # inputs of the control's last stages
PIN_EDGE = 200e-12

# The access bench's pattern as (row, write, bit 0 of the data). Bit 0 is 0
# in row 5 and 1 in row 6, so Q0 rises after edge 4 and falls after edge 5.
PATTERN = [(5, 1, 0), (6, 1, 1), (5, 0, 0), (6, 0, 0), (5, 0, 0), (6, 0, 0)]
RISE_EDGE = 4
FALL_EDGE = 5

TRIALS = 8  # offset trials of the comparator deck
OVERDRIVES = (0.01, 0.02, 0.04, 0.08, 0.16)  # V, each swept with both signs

TAGS = ("control", "tap", "column", "trial", "sweep", "access", "slice")


class BenchError(Exception):
    pass


def need(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


def execute(command, **options):
    try:
        return subprocess.run(command, **options)
    except OSError as error:
        raise BenchError(f"{command[0]} could not be run: {error}") from None


def edge(cycle):
    return FIRST_EDGE + (cycle - 1) * PERIOD


def ns(seconds):
    return f"{seconds * 1e9:.4f}n"


# DECKS
class Bench:
    def __init__(self):
        self.folder = Path(need("SIGNOFF_DIR"))
        self.vdd = float(need("SIGNOFF_VDD"))
        self.header = Path(need("SIGNOFF_HEADER"))
        self.netlist = Path(need("SIGNOFF_NETLIST"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"no such file: {path}")
        self.cells = self.netlist.read_text()
        # signoff supplies the column, drawn and extracted or as its
        # schematic under --schematic; the extraction is flat.
        column = re.search(r"^\s*\.subckt\s+eggbit_column\s.*?^\.ends\b", self.cells,
                           re.IGNORECASE | re.MULTILINE | re.DOTALL)
        self.supplied = column is not None
        self.flat = self.supplied and not re.search(r"^x\S+\s.*\beggbit_bitcell\b", column.group(0),
                                                    re.IGNORECASE | re.MULTILINE)
        self.records = [f"supply vdd={self.vdd}"]

    def write_spiceinit(self):
        # The kit's own ngspice settings keep one model card for each device
        # in place of every bin, as the margin bench does, which cuts the
        # slice's set-up time.
        lines = ["set num_threads=1", "set xtrtol=7", "set ngbehavior=hsa", "set ng_nomodcheck"]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def write_wide_cells(self):
        """Loads of the other columns: each cell with every device n wide,
        copied from signoff's own cells so they follow the leaf cells."""
        text = ""
        for cell in ("eggbit_refc", "eggbit_sense", "eggbit_dff", "eggbit_write_driver"):
            match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b", self.cells, re.IGNORECASE | re.MULTILINE | re.DOTALL)
            if not match:
                raise BenchError(f"{self.netlist} holds no .subckt {cell} with its .ends")
            body = match.group(0)
            devices = len(re.findall(r"^x\S+\s", body, re.IGNORECASE | re.MULTILINE))
            for width in (15, 16):
                wide, scaled = re.subn(r"\bmult=1 m=1$", f"mult={width} m={width}", body, flags=re.MULTILINE)
                if devices == 0 or scaled != devices:
                    raise BenchError(f"{cell} in {self.netlist} has {devices} devices but {scaled} carry mult=1 m=1")
                wide = re.sub(rf"^\.subckt\s+{cell}\b", f".subckt {cell}_x{width}", wide, flags=re.IGNORECASE)
                text += wide + "\n"
        self.wide = self.folder / "wide_cells.spice"
        self.wide.write_text(text)

    def levels(self, *names):
        paths = []
        for name in names:
            if name == "column":
                if not self.supplied:
                    paths.append(ROOT / "spice" / "eggbit_column.sp")
            elif name == "wide":
                paths.append(self.wide)
            else:
                paths.append(ROOT / name)
        return "".join(f".include {path}\n" for path in paths)

    def cell_node(self, instance, row, node):
        # The extracted column's nodes keep the schematic's path joined by
        # underscores.
        joint = "_" if self.flat else "."
        return f"v({instance}.xcell{row}{joint}{node})"

    def latch_node(self, instance):
        joint = "_" if self.flat else "."
        return f"v({instance}.xlatch{joint}qn)"

    def deck(self, template, substitutions):
        text = (ROOT / "benches" / template).read_text()
        substitutions = {"@HEADER@": str(self.header), "@NETLIST@": str(self.netlist), **substitutions}
        for key, value in substitutions.items():
            text = text.replace(key, value)
        left = re.findall(r"@[A-Z]+@", text)
        if left:
            raise BenchError(f"{template}: no value for {', '.join(sorted(set(left)))}")
        return text

    def simulate(self, name, text):
        path = self.folder / name
        path.write_text(text)
        log = path.with_suffix(".log")
        with open(log, "w") as output:
            result = execute(["ngspice", "-b", name], cwd=self.folder, stdout=output, stderr=subprocess.STDOUT)
        # Long runs print their progress without line ends.
        output = re.sub(r"\s*Reference value :\s+[-+0-9.]+e[-+]\d+", "\n", log.read_text(errors="replace"))
        if result.returncode != 0:
            raise BenchError(f"ngspice failed on {name} (exit {result.returncode}); see {log}")
        problem = re.search(r"^\s*(error|fatal)\b.*$|^.*(failed!|aborted|timestep too small).*$",
                            output, re.IGNORECASE | re.MULTILINE)
        if problem:
            raise BenchError(f"ngspice reported '{problem.group(0).strip()}' in {log}")
        lines = [line.strip() for line in output.splitlines() if line.split()[:1] and line.split()[0] in TAGS]
        if not lines:
            raise BenchError(f"{log} holds no records")
        self.records += lines
        return model_fit.read_records("\n".join(self.records))

    # PINS AND DRIVERS
    def pins(self):
        """A, WE and D0 of the pattern, changing at falling edges."""
        bits = {
            "a0": [row & 1 for row, _, _ in PATTERN],
            "a1": [row >> 1 & 1 for row, _, _ in PATTERN],
            "a2": [row >> 2 & 1 for row, _, _ in PATTERN],
            "a3": [row >> 3 & 1 for row, _, _ in PATTERN],
            "we": [write for _, write, _ in PATTERN],
            "d0": [write and data for _, write, data in PATTERN],
        }
        text = ""
        for name, values in bits.items():
            events = [((cycle - 1) * PERIOD, value) for cycle, value in enumerate(values, 1) if cycle > 1]
            text += self.source(f"V{name}", f"{name}_src", values[0], events, PIN_EDGE)
            text += f"R{name} {name}_src {name} 1k\n"
        return text

    def source(self, name, node, start, events, transition=DRIVER_EDGE):
        """PWL from logic levels, each event the 50% point of its edge."""
        level = start * self.vdd
        points = [(0.0, level)]
        for time, value in sorted(events):
            target = value * self.vdd
            if target == level:
                continue
            if time - transition / 2 <= points[-1][0]:
                raise BenchError(f"{name}: edges at {ns(time)} overlap")
            points += [(time - transition / 2, level), (time + transition / 2, target)]
            level = target
        return f"{name} {node} 0 pwl(" + " ".join(f"{ns(time)} {volts:.4f}" for time, volts in points) + ")\n"

    def drive(self, timing, cycles):
        """Driver inputs for cycles of (row or None); row None precharges only."""
        text = ""
        pre_n = []
        lift_b = []
        sae_p = []
        rows = {5: [], 6: []}
        for cycle, row in enumerate(cycles, 1):
            start = edge(cycle)
            pre_n += [(start + timing["pre_n_fall"], 0), (start + timing["pre_n_rise"], 1)]
            if row is None:
                continue
            rows[row] += [(start + timing["rwlb_fall"], 0), (start + timing["rwlb_rise"], 1)]
            lift_b += [(start + timing["lift_b_fall"], 0), (start + timing["lift_b_rise"], 1)]
            sae_p += [(start + timing["sae_p_rise"], 1), (start + timing["sae_p_fall"], 0)]
        lines = [("Vpre_n", "pre_n", 1, pre_n), ("Vlift_b", "lift_b", 1, lift_b), ("Vsae_p", "sae_p", 0, sae_p)]
        lines += [(f"Vrwlb{row}", f"rwlb{row}", 1, events) for row, events in rows.items()]
        for name, node, start, events in lines:
            text += self.source(name, f"{node}_src", start, events)
            text += f"R{name[1:]} {node}_src {node} 1k\n"
        return text

    # CONTROL AND DECODER
    def run_control(self):
        lines = [".control", f"tran 10p {ns(edge(FALL_EDGE + 1) + 5e-9)} 0 200p", f"let half = {self.vdd / 2}"]
        nodes = {
            "rwl": "v(rwl{row})", "sae": "v(sae)", "pre": "v(pre_b)", "lift": "v(lift)",
            "rwlb": "v(xdecoder.rwlb{row})", "pre_n": "v(xcontrol.pre_n)",
            "lift_b": "v(xcontrol.lift_b)", "sae_p": "v(xcontrol.sae_p)",
        }
        for cycle in (RISE_EDGE, FALL_EDGE):
            row = PATTERN[cycle - 1][0]
            lines.append(f"meas tran clk_{cycle} when v(clk)=$&half rise={cycle}")
            fields = [f"edge={cycle}", f"clk=$&clk_{cycle}"]
            for name in model_fit.CONTROL_FIELDS[1:]:
                base, _, direction = name.rpartition("_")
                node = nodes[base].format(row=row)
                lines.append(f"meas tran {name}_{cycle} when {node}=$&half {direction}=1 td=$&clk_{cycle}")
                fields.append(f"{name}=$&{name}_{cycle}")
            lines.append('echo "control ' + " ".join(fields) + '"')
        lines.append(".endc")
        text = self.deck("model_control.sp", {
            "@LEVELS@": self.levels("spice/eggbit_control.sp", "spice/eggbit_decoder.sp", "wide"),
            "@PINS@": self.pins(),
            "@CONTROL@": "\n".join(lines),
        })
        return model_fit.fit_control(self.simulate("model_control.sp", text))

    # REFERENCE
    def run_reference(self):
        lines = [".control"]
        for code in range(model_fit.CODES):
            for bit in range(4):
                lines.append(f"alter vtrim{bit} dc = {self.vdd if code >> bit & 1 else 0}")
            # Each error is taken against the first run's tap 0 (plot op1) at
            # full precision, as the printed levels carry six digits.
            lines += ["op", f"let tap_{code} = v(vref)",
                      f"let error_{code} = v(vref) - op1.v(vref) - {model_fit.STEP * self.vdd * code:.9g}",
                      f'echo "tap code={code} v=$&tap_{code} error=$&error_{code}"']
        lines.append(".endc")
        text = self.deck("model_reference.sp", {"@LEVELS@": self.levels("wide"), "@CONTROL@": "\n".join(lines)})
        return model_fit.fit_reference(self.simulate("model_reference.sp", text), self.vdd)

    # COLUMN
    def column_deck(self, name, timing, cycles, reference, lines):
        states = [self.latch_node("xcolumn") + "={vdd}"]
        for row in range(16):
            one = row == 6
            states.append(f"{self.cell_node('xcolumn', row, 'q')}={'{vdd}' if one else 0} "
                          f"{self.cell_node('xcolumn', row, 'qb')}={0 if one else '{vdd}'}")
        text = self.deck("model_column.sp", {
            "@LEVELS@": self.levels("column", "wide"),
            "@DRIVE@": self.drive(timing, cycles),
            "@REFERENCE@": reference,
            "@IC@": ".ic " + "\n.ic ".join(states),
            "@CONTROL@": "\n".join([".control"] + lines + [".endc"]),
        })
        return self.simulate(name, text)

    def levels_at_sense(self, cycle):
        """REFC and RBL as SAE starts to rise, before the comparator's tail
        conducts and kicks its inputs; the times stay at SAE's midpoint."""
        after = ns(edge(cycle))
        return [
            f"meas tran sae_{cycle} when v(sae)=$&half rise=1 td={after}",
            f"meas tran sense_{cycle} when v(sae)=$&tenth rise=1 td={after}",
            f"meas tran rbl_{cycle} find v(xcolumn.rbl) at=$&sense_{cycle}",
            f"meas tran refc_{cycle} find v(xcolumn.refc) at=$&sense_{cycle}",
            f"meas tran level_{cycle} find v(q) at={ns(edge(cycle) + 18e-9)}",
        ]

    def run_column(self, timing):
        # An idle cycle, then reads of rows 5, 6 and 5 as in the access
        # pattern. The reads of cycles 3 and 4 follow a read, as the two reads
        # that move Q0 do.
        cycles = [None, 5, 6, 5]
        reference = "\n".join([
            "Vhigh high 0 {vdd}", "Ren high en 1k", "Rtrim0 high trim0 1k", "Rtrim1 low trim1 1k",
            "Rtrim2 low trim2 1k", "Rtrim3 high trim3 1k",
            "Xreference trim0 trim1 trim2 trim3 en vref vdd 0 eggbit_reference",
        ])
        lines = [f"tran 10p {ns(edge(len(cycles)) + 20e-9)} 0 200p",
                 f"let half = {self.vdd / 2}", f"let tenth = {self.vdd / 10}"]
        for cycle in (3, 4):
            row = cycles[cycle - 1]
            after = ns(edge(cycle))
            lines += self.levels_at_sense(cycle) + [
                f"meas tran rwl_rise_{cycle} when v(rwl{row})=$&half rise=1 td={after}",
                f"meas tran rwl_fall_{cycle} when v(rwl{row})=$&half fall=1 td={after}",
                # fall rate over the middle half of the wordline pulse
                f"let early_{cycle} = (3 * rwl_rise_{cycle} + rwl_fall_{cycle}) / 4",
                f"let late_{cycle} = (rwl_rise_{cycle} + 3 * rwl_fall_{cycle}) / 4",
                f"meas tran rbl_early_{cycle} find v(xcolumn.rbl) at=$&early_{cycle}",
                f"meas tran rbl_late_{cycle} find v(xcolumn.rbl) at=$&late_{cycle}",
                f"let rate_{cycle} = (rbl_late_{cycle} - rbl_early_{cycle}) / (late_{cycle} - early_{cycle})",
                f'echo "column row={row} stored={int(row == 6)} clk={edge(cycle)} rwl_rise=$&rwl_rise_{cycle} '
                f'rwl_fall=$&rwl_fall_{cycle} sae=$&sae_{cycle} rbl=$&rbl_{cycle} refc=$&refc_{cycle} '
                f'rate=$&rate_{cycle} q=$&level_{cycle}"',
            ]
        return self.column_deck("model_column.sp", timing, cycles, reference, lines)

    # COMPARATOR
    def run_comparator(self, timing, records, vref):
        """The column's own comparator. In the drawn column its wiring slows
        the decision by about a quarter of a nanosecond at tt against the bare
        cell, so it is measured in place.

        A first read, offset trials on reads of the stored 0, one read that
        resets the latch, then a sweep of overdrives on reads of both rows
        whose signs alternate, so that Q moves in every cycle. The reference
        is a source behind the string's output resistance, set from the
        column deck's levels so that REFC lands at the wanted distance from
        RBL."""
        base = {}
        for row in records["column"]:
            base[int(row["stored"])] = row["rbl"] - (row["refc"] - vref)
        sweep = [(stored, value) for overdrive in OVERDRIVES for stored, value in ((1, overdrive), (0, -overdrive))]
        reset = TRIALS + 2
        rows = [5] * reset + [6 if stored else 5 for stored, _ in sweep]
        cycles = len(rows)
        reference = "\n".join([
            "* The tap behind the string's output resistance, moved between cycles",
            f"Vvref vref_src 0 {base[0]:.6f}",
            "Rvref vref_src vref 3k",
        ])
        lines = [f"stop when time = {ns(edge(cycle) + 18e-9)}" for cycle in range(1, cycles)]
        lines += [
            f"tran 10p {ns(edge(cycles) + 20e-9)} 0 200p",
            f"let half = {self.vdd / 2}",
            f"let tenth = {self.vdd / 10}",
            # The first read of a row leaves its bitline a few mV lower than
            # later reads do (5.5 mV for the stored 0 in the slice at
            # ss_cold), so the first cycle is a read that counts for nothing.
            "resume",
            # The first trial sits at zero, the next ones step outward by 10,
            # 20, 40 mV until both decisions are seen, then halve.
            "let level = 0", "let step = 0.01", "let have_low = 0", "let have_high = 0", "let trial = 1",
            f"while trial lt {TRIALS}",
            "  let q_last = v(q)[length(v(q)) - 1]",
            "  if q_last gt half", "    let high = level", "    let have_high = 1",
            "  else", "    let low = level", "    let have_low = 1", "  end",
            "  if have_low * have_high gt 0", "    let level = (low + high) / 2",
            "  else",
            "    if have_low gt 0", "      let level = low + step", "    else", "      let level = high - step", "    end",
            "    let step = 2 * step",
            "  end",
            f"  let source = {base[0]:.6f} + level", "  alter vvref dc = $&source", "  resume",
            "  let trial = trial + 1",
            "end",
            "let q_last = v(q)[length(v(q)) - 1]",
            "if q_last gt half", "  let high = level", "  let have_high = 1",
            "else", "  let low = level", "  let have_low = 1", "end",
            "let centre = level",
            "if have_low * have_high gt 0", "  let centre = (low + high) / 2", "end",
        ]
        for stored, value in [(0, -0.1)] + sweep:
            lines += [f"let source = {base[stored]:.6f} + centre + ({value})", "alter vvref dc = $&source", "resume"]
        lines.append("let winner = (v(xcolumn.outp) + v(xcolumn.outn) + abs(v(xcolumn.outp) - v(xcolumn.outn))) / 2")
        for cycle in range(2, cycles + 1):
            if cycle == reset:
                continue
            lines += self.levels_at_sense(cycle) + [f"let diff_{cycle} = refc_{cycle} - rbl_{cycle}"]
            if cycle < reset:
                lines.append(f'echo "trial diff=$&diff_{cycle} q=$&level_{cycle}"')
                continue
            lines += [
                f"meas tran decide_{cycle} when winner=$&half rise=1 td=$&sae_{cycle}",
                f"meas tran q_{cycle} when v(q)=$&half cross=1 td=$&decide_{cycle}",
                f'echo "sweep diff=$&diff_{cycle} sae=$&sae_{cycle} decide=$&decide_{cycle} q=$&q_{cycle} '
                f'level=$&level_{cycle} end={edge(cycle) + 18e-9}"',
            ]
        records = self.column_deck("model_comparator.sp", timing, rows, reference, lines)
        model_fit.fit_decision(records, model_fit.fit_offset(records, self.vdd), self.vdd)
        return records

    # SCHEMATIC ACCESS
    def run_slice(self):
        # Every cell starts at 0 as in the whole-macro decks, so the write of
        # row 6 must flip its cell before Q0 can rise.
        states = [self.latch_node("xslice.xcolumn0") + "={vdd}"]
        for row in range(16):
            states.append(f"{self.cell_node('xslice.xcolumn0', row, 'q')}=0 {self.cell_node('xslice.xcolumn0', row, 'qb')}={{vdd}}")
        for register in ("xcontrol.xreg_a0", "xcontrol.xreg_a1", "xcontrol.xreg_a2", "xcontrol.xreg_a3",
                         "xcontrol.xreg_we", "xreg_d0", "xreg_other"):
            states.append(f"v(xslice.{register}.m1)=0 v(xslice.{register}.s1)={{vdd}}")
        states.append("v(xslice.xcontrol.xce_latch.l1)=0")
        last = len(PATTERN)
        lines = [".control", f"tran 10p {ns(edge(last) + 20e-9)} 0 1n", f"let half = {self.vdd / 2}",
                 f"let tenth = {self.vdd / 10}"]
        for cycle in range(3, last + 1):
            row = PATTERN[cycle - 1][0]
            lines += [
                f"meas tran clk_{cycle} when v(clk)=$&half rise={cycle}",
                f"meas tran sae_{cycle} when v(xslice.sae)=$&half rise=1 td=$&clk_{cycle}",
                f"meas tran rwl_{cycle} when v(xslice.rwl{row})=$&half rise=1 td=$&clk_{cycle}",
                f"meas tran sense_{cycle} when v(xslice.sae)=$&tenth rise=1 td=$&clk_{cycle}",
                f"meas tran rbl_{cycle} find v(xslice.xcolumn0.rbl) at=$&sense_{cycle}",
                f"meas tran refc_{cycle} find v(xslice.xcolumn0.refc) at=$&sense_{cycle}",
                f"meas tran level_{cycle} find v(q0) at={ns(edge(cycle) + 18e-9)}",
                f'echo "slice edge={cycle} row={row} clk=$&clk_{cycle} rwl=$&rwl_{cycle} sae=$&sae_{cycle} '
                f'rbl=$&rbl_{cycle} refc=$&refc_{cycle} q=$&level_{cycle}"',
            ]
        lines += [
            f"meas tran q_rise when v(q0)=$&half rise=1 td=$&clk_{RISE_EDGE}",
            f"meas tran q_fall when v(q0)=$&half fall=1 td=$&clk_{FALL_EDGE}",
            'echo "access rise=$&q_rise fall=$&q_fall"',
            ".endc",
        ]
        text = self.deck("model_access.sp", {
            "@LEVELS@": self.levels("spice/eggbit_control.sp", "spice/eggbit_decoder.sp", "column",
                                    "benches/model_slice.sp", "wide"),
            "@PINS@": self.pins(),
            "@IC@": ".ic " + "\n.ic ".join(states),
            "@CONTROL@": "\n".join(lines),
        })
        return model_fit.fit_slice(self.simulate("model_access.sp", text), self.vdd, PATTERN, RISE_EDGE, FALL_EDGE)

    # MODEL
    def run_model(self, values):
        plusargs = [f"+{name}={value:.9g}" for name, value in values.items()]
        (self.folder / "model.plusargs").write_text("\n".join(plusargs) + "\n")
        program = self.folder / "eggbit_model_tb.vvp"
        compiled = execute(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model" / "eggbit_model.sv"),
                                   str(ROOT / "tb" / "eggbit_model_tb.sv")], capture_output=True, text=True)
        (self.folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog failed on the model and its testbench; see {self.folder / 'iverilog.log'}")
        run = execute(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True, cwd=self.folder)
        (self.folder / "vvp.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise BenchError(f"vvp failed on the model (exit {run.returncode}); see {self.folder / 'vvp.log'}")
        lines = [line.strip() for line in run.stdout.splitlines() if line.startswith("model ")]
        if len(lines) != 1:
            raise BenchError(f"the model's testbench printed {len(lines)} result lines; see {self.folder / 'vvp.log'}")
        return model_fit.fit_model_run(model_fit.read_records(lines[0]))


def main():
    try:
        bench = Bench()
        os.chdir(bench.folder)
        bench.write_spiceinit()
        bench.write_wide_cells()

        # FIT
        timing = bench.run_control()
        vref = bench.run_reference()[2][model_fit.CENTRE]
        records = bench.run_column(timing)
        values = model_fit.parameters(bench.run_comparator(timing, records, vref))

        # MODEL AGAINST SCHEMATIC
        model_rise, model_fall = bench.run_model(values)
        schematic_rise, schematic_fall = bench.run_slice()
        model = model_fit.access_time(model_rise, model_fall)
        schematic = model_fit.access_time(schematic_rise, schematic_fall)
        error = model_fit.access_error_pct(model, schematic)
    except (BenchError, model_fit.FitError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    finally:
        if "bench" in locals():
            (bench.folder / "records.txt").write_text("\n".join(bench.records) + "\n")

    print(f"access_error_pct = {error:.3f}")
    print(f"access_model_ns = {model:.4f}")
    print(f"access_schematic_ns = {schematic:.4f}")
    print(f"access_model_rise_ns = {model_rise:.4f}")
    print(f"access_model_fall_ns = {model_fall:.4f}")
    print(f"access_schematic_rise_ns = {schematic_rise:.4f}")
    print(f"access_schematic_fall_ns = {schematic_fall:.4f}")
    for name, value in values.items():
        if name != "vdd":
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
