#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_trim.py  block figures of one seed and the model's trim search
# -----------------------------------------------------------------------------
"""Usage: model_trim.py [--blocks-only]

One ngspice session in $SIGNOFF_DIR measures the figures of this seed that
the real-number model needs: the amplifier loop at its operating point
(offset, VOUT and the ratio of every tap) and the trip of the trim comparator
by bisection. They go to blocks.txt, and the model's trim search then runs on
them in Icarus. With --blocks-only the model stage is left out.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import acrun  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TAPMUX = ROOT / "cells" / "src" / "ldo_tapmux.cell"
DIVIDER = ROOT / "cells" / "src" / "ldo_divider.cell"
MODEL_SOURCES = ["model/devcoreldo_model.sv", "rtl/ldo_trim.sv", "model/tb_model_trim.sv"]

CODES      = 32
BITS       = 5
MID_CODE   = 16
VREF       = 1.1
TRIM_REF   = 1.2
VOUT_RANGE = (1.1, 1.3)

# Agreement of figures that the session measures twice: 100 uV for the loop,
# where the tap mux's leakage puts FB up to about 45 uV off its tap (4 of 200
# seeds at tt broke an earlier 20 uV), and 50 uV for the drop of INM's
# 10 kOhm feed under the input filter's leakage
LOOP_TOLERANCE  = 100e-6
INPUT_TOLERANCE = 50e-6

# Comparator search: 20.48 mV halved 9 times is 40 uV, a twentieth of the
# offset's sigma; each trial costs about 1.6 s of a seed's session
SEARCH_LOW    = -10.24e-3
SEARCH_HIGH   = 10.24e-3
SEARCH_TRIALS = 9

LOOP_FIGURES  = ["amp_offset_v", "vout_v", "vr_v"]
RATIO_FIGURES = [f"ratio_{code:02d}" for code in range(CODES)]
BLOCK_FIGURES = LOOP_FIGURES + RATIO_FIGURES + ["cmp_offset_v"]
TRIP_FIGURES  = ["cmp_trip_low", "cmp_trip_high"]
FAILED_OP     = re.compile(r"DC solution failed|Transient op started|simulation\(s\) aborted")
MODEL_FIGURES = ["trim_error_mv", "untrimmed_error_mv", "final_code", "code_at_rail"]


# -----------------------------------------------------------------------------
# Tap selection
# -----------------------------------------------------------------------------

def switches(text):
    """(drain, gate, source) of every MOS line of a cell description."""
    found = []
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if len(words) >= 5 and words[0].upper().startswith("M"):
            found.append((words[1].upper(), words[2].upper(), words[3].upper()))
    return found


def conducts(gate, code):
    """A PMOS switch is on when its gate line is low: Ck with bit k clear, CBk with it set."""
    match = re.fullmatch(r"C(B?)(\d+)", gate)
    if not match:
        raise measure.MeasureError(f"tap switch gate '{gate}' is not a code line")
    high = bool(code >> int(match[2]) & 1) != bool(match[1])
    return not high


def reached_tap(node, code, devices):
    """Index of the divider tap that the switches conducting at this code join to node."""
    for _ in range(BITS + 1):
        match = re.fullmatch(r"T(\d+)", node)
        if match:
            return int(match[1])
        path = [drain for drain, gate, source in devices if source == node and conducts(gate, code)]
        if len(path) != 1:
            raise measure.MeasureError(f"code {code}: {len(path)} switches conduct into {node}")
        node = path[0]
    raise measure.MeasureError(f"code {code}: no tap within {BITS} levels of {node}")


def tap_of_code(code, text=None):
    """Index of the divider tap that the tap mux joins to FB at this code."""
    if not 0 <= code < CODES:
        raise measure.MeasureError(f"code {code} is outside 0 to {CODES - 1}")
    return reached_tap("FB", code, switches(TAPMUX.read_text() if text is None else text))


def tap_guesses(vout, text=None):
    """Rough voltage of each tap at this VOUT, from the drawn lengths of the divider's resistors."""
    lengths = []
    for line in (DIVIDER.read_text() if text is None else text).splitlines():
        match = re.match(r"\s*R\w*\s+\S+\s+(\S+)\s.*\bl=([\d.]+)u", line)
        if match:
            lengths.append((match[1].upper(), float(match[2])))
    total = sum(length for _, length in lengths)
    guesses, below = {}, total
    for node, length in lengths:
        below -= length
        if re.fullmatch(r"T\d+", node):
            guesses[int(node[1:])] = vout * below / total
    if sorted(guesses) != list(range(CODES)):
        raise measure.MeasureError("the divider description does not give every tap")
    return guesses


def mux_nodesets(code, vout):
    """Nodeset of each node inside the tap mux, at the tap that it is joined to at this code.

    The operating point of the loop failed to converge without a guess for
    these nodes, though it did without one for the taps.
    """
    devices = switches(TAPMUX.read_text())
    guesses = tap_guesses(vout)
    inner = sorted({source for _, _, source in devices if source != "FB"})
    return [f"v(xtapmux.{node.lower()})={guesses[reached_tap(node, code, devices)]:.4f}" for node in inner]


def code_lines(code):
    """Gate level of each code line (C0 to C4, CB0 to CB4) as a deck expression."""
    levels = {}
    for bit in range(BITS):
        high = bool(code >> bit & 1)
        levels[f"c{bit}"] = "{vdd}" if high else "0"
        levels[f"cb{bit}"] = "0" if high else "{vdd}"
    return levels


# -----------------------------------------------------------------------------
# Session deck
# -----------------------------------------------------------------------------

TAPS = " ".join(f"t{tap}" for tap in range(CODES))

CIRCUIT = f"""\
.param iload = 1m

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

Vvin    vin      0 {{vdd}}
Vvddl   vddl_src 0 {{vddl}}
Rvddl   vddl_src vddl 2
* A stiff 2 Ohm feed with no capacitance stalls the time step; a capacitor stands
* for the decoupling that every logic supply pin has (10 pF).
xvddl_decap vddl 0 cap_cmim w=82u l=82u

* -----------------------------------------------------------------------------
* Amplifier loop: enable, reference and code {MID_CODE} at VIN levels
* -----------------------------------------------------------------------------

Venh    enh_src  0 {{vdd}}
Renh    enh_src  enh 100
Venhb   enhb_src 0 0
Renhb   enhb_src enhb 100
Vvr     vr_src   0 {VREF}
Rvr     vr_src   vr 10k
{{code_sources}}
xbias    vin 0 enh enhb nb pb ldo_bias
xcore    vin 0 vr fb y sense nb pb x x nf nf d t ldo_core
xpass    vin y vout sense ldo_pass
xdivider vout 0 {TAPS} ldo_divider
xtapmux  vout 0 {TAPS}
+        c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 fb ldo_tapmux
xrail    vout 0 cap_cmim w=258.2u l=258.2u
Bload    vout 0 i={{iload}} * pwr(max(v(vout), 0), 4) / (pwr(max(v(vout), 0), 4) + 1e-4)

* Guesses near the regulating state at tt, VIN 1.5 V, from a settled transient
* of this circuit. The bias also has a state with no current, and the op must
* not land there.
.nodeset v(nb)=0.79 v(pb)={{vdd - 0.905}} v(xbias.arm)={{vdd}} v(xbias.ks)={{vdd}}
.nodeset v(vout)=1.2 v(fb)=1.1 v(y)={{vdd - 0.68}} v(x)=0.86 v(d)={{vdd - 0.78}}
.nodeset v(t)=0.44 v(nf)=0.545 v(sense)=0.59
{{mux_nodesets}}
"""

# The comparator is a circuit of its own in the same session, so that the
# bisection's transients do not also evaluate the amplifier loop (1.6 s a
# trial against 0.45 s alone). A seed given before the header's wins, and the
# comparator takes its own, so that its draws are not those of the loop
# circuit's first devices.
COMPARATOR_SEED = 1000000

COMPARATOR_CIRCUIT = f"""\
.param cmp_input = {TRIM_REF}

Vvin    vin      0 {{vdd}}
Vvddl   vddl_src 0 {{vddl}}
Rvddl   vddl_src vddl 2
xvddl_decap vddl 0 cap_cmim w=82u l=82u

* -----------------------------------------------------------------------------
* Trim comparator, fed as in the comparator bench
* -----------------------------------------------------------------------------

Vtref   tref_src 0 {TRIM_REF}
Rtref   tref_src inm 10k
Vinp    inp_src  0 {{cmp_input}}
Rinp    inp_src  inp 5
xcmprail inp 0 cap_cmim w=258.2u l=258.2u
Vstrb   strb_src 0 pulse(0 {{vddl}} 0.1u 1n 1n 498n 1u)
Rstrb   strb_src strb 100

xcmp    vin vddl 0 inp inm strb out ldo_comparator
Xloadn  load out 0    0    sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xloadp  load out vddl vddl sg13_hv_pmos w=2u l=0.45u ng=1 m=1

* The latches are bistable, so the operating point is guided to the state
* with the strobe low and OUT low.
.nodeset v(xcmp.strbb)={{vddl}} v(xcmp.strbl)=0 v(xcmp.lsb)={{vdd}} v(xcmp.ls)=0
.nodeset v(xcmp.clkb)={{vdd}} v(xcmp.clk)=0 v(xcmp.doneb)={{vdd}} v(xcmp.done)=0
.nodeset v(xcmp.clkib)={{vdd}} v(xcmp.clki)=0 v(xcmp.xp)={{vdd}} v(xcmp.xm)={{vdd}}
.nodeset v(xcmp.sp)=0 v(xcmp.sm)=0 v(xcmp.q)=0 v(xcmp.qb)={{vdd}} v(out)=0

* As in the comparator bench, the hv models stop on a slow regeneration unless
* vntol is eased to 10 uV and trtol cut to 1.
.option vntol=1e-5 trtol=1
"""

CONTROL = f"""\
.control
set num_threads=1

* -----------------------------------------------------------------------------
* Amplifier loop at its operating point
* -----------------------------------------------------------------------------

op
let amp_offset_v = v(fb) - v(vr)
let vout_v = v(vout)
let vr_v = v(vr)
print amp_offset_v
print vout_v
print vr_v
{{ratio_lines}}

* -----------------------------------------------------------------------------
* Comparator at its operating point
* -----------------------------------------------------------------------------

source {{comparator_deck}}
op
let inm_offset = v(inp) - v(inm)
set inm_offset = $&inm_offset

* -----------------------------------------------------------------------------
* Comparator trip by bisection, one strobe a trial
* -----------------------------------------------------------------------------
* Each trial starts from the operating point with the strobe low, so the input
* filters hold no kick from earlier strobes. Bounds are kept in shell variables
* because every tran opens a new plot.

save v(out) v(vddl)
set low = {SEARCH_LOW}
set high = {SEARCH_HIGH}
set trial = 0
set failed = 0
while $trial < {SEARCH_TRIALS}
  let middle = ($low + $high) / 2
  set middle = $&middle
  let level = {TRIM_REF} + $middle
  * alter sets the source in place; alterparam would need a reset, which
  * parses the whole deck again
  alter vinp dc = $&level
  tran 1n 0.6u 0 20n

  let logic = -1
  let before = -1
  let decision = -1
  meas tran logic find v(vddl) at=0.05u
  meas tran before find v(out) at=0.09u
  meas tran decision find v(out) at=0.595u
  if logic < -0.5
    echo "session error: trial $trial, logic supply not measured"
    set failed = 1
    break
  end
  if before < -0.5 or decision < -0.5
    echo "session error: trial $trial, OUT not measured"
    set failed = 1
    break
  end
  if before > 0.5 * logic
    echo "session error: trial $trial, OUT high before the strobe"
    set failed = 1
    break
  end

  if decision > 0.5 * logic
    set high = $middle
  else
    set low = $middle
  end
  let next = $trial + 1
  set trial = $&next
  destroy all
end

if $failed = 0
  let cmp_trip_low = $low
  let cmp_trip_high = $high
  let cmp_offset_v = ($low + $high) / 2 + $inm_offset
  print cmp_trip_low
  print cmp_trip_high
  print cmp_offset_v
end
.endc
"""


def comparator_deck(netlist, header, seed=None):
    """Deck text of the comparator's circuit, with a seed of its own ahead of the header's."""
    own_seed = f".option seed={COMPARATOR_SEED + seed}\n" if seed is not None else ""
    return ("* model_trim session: trim comparator\n"
            f"{COMPARATOR_CIRCUIT}\n{own_seed}"
            f'.include "{netlist}"\n.include "{header}"\n.end\n')


def session_deck(netlist, header, code=MID_CODE, comparator="comparator.cir"):
    """Deck text of the whole session; the header comes last so that its .param lines win."""
    sources = []
    for line, level in code_lines(code).items():
        sources.append(f"V{line:<6} {line}_src 0 {level}")
        sources.append(f"R{line:<6} {line}_src {line} 100")
    ratios = []
    for code_value in range(CODES):
        name = f"ratio_{code_value:02d}"
        ratios.append(f"let {name} = v(t{tap_of_code(code_value)}) / v(vout)")
        ratios.append(f"print {name}")
    nodesets = mux_nodesets(code, TRIM_REF)
    lines = [".nodeset " + " ".join(nodesets[start:start + 4]) for start in range(0, len(nodesets), 4)]
    circuit = CIRCUIT.replace("{code_sources}", "\n".join(sources)).replace("{mux_nodesets}", "\n".join(lines))
    control = CONTROL.replace("{ratio_lines}", "\n".join(ratios)).replace("{comparator_deck}", str(comparator))
    return ("* model_trim session: amplifier loop at DC and comparator trip of one seed\n"
            f"{circuit}\n"
            f'.include "{netlist}"\n.include "{header}"\n\n'
            f"{control}.end\n")


# -----------------------------------------------------------------------------
# Figures from the log
# -----------------------------------------------------------------------------

def named_values(log, names, source):
    """Each name's number from 'name = number' lines; every name exactly once and finite."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise measure.MeasureError(f"{source} printed {match[1]} twice")
        if not re.fullmatch(measure.NUMBER, match[2]) or not math.isfinite(float(match[2])):
            raise measure.MeasureError(f"{source} printed {match[1]} = '{match[2]}'")
        found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"{source} did not print {', '.join(missing)}")
    return found


def block_figures(log):
    """Block figures of a session log, checked for the regulating state and a trip inside the window."""
    if FAILED_OP.search(log):
        raise measure.MeasureError("an operating point failed or was reached by a transient")
    errors = [line.strip() for line in log.splitlines() if line.strip().startswith("session error:")]
    if errors:
        raise measure.MeasureError("; ".join(errors))
    figures = named_values(log, BLOCK_FIGURES + TRIP_FIGURES, "the session")

    bottom, top = VOUT_RANGE
    if not bottom <= figures["vout_v"] <= top:
        raise measure.MeasureError(f"VOUT is {figures['vout_v']:.4g} V at the operating point, "
                                   f"outside {bottom} to {top} V, so the loop is not regulating")
    ratios = [figures[name] for name in RATIO_FIGURES]
    if not all(0 < ratio < 1 for ratio in ratios):
        raise measure.MeasureError("a tap ratio lies outside 0 to 1")
    if any(lower >= upper for upper, lower in zip(ratios, ratios[1:])):
        raise measure.MeasureError("tap ratios do not fall with the code")

    # FB is the tap of code 16, since the tap mux carries no current
    feedback = figures["vr_v"] + figures["amp_offset_v"]
    if abs(figures["vout_v"] * figures[f"ratio_{MID_CODE}"] - feedback) > LOOP_TOLERANCE:
        raise measure.MeasureError("VOUT times the ratio of code 16 is not VR plus the amplifier offset")

    low, high = figures["cmp_trip_low"], figures["cmp_trip_high"]
    if not low - INPUT_TOLERANCE <= figures["cmp_offset_v"] <= high + INPUT_TOLERANCE:
        raise measure.MeasureError(f"comparator offset {figures['cmp_offset_v']:.4g} V lies outside "
                                   f"its last bisection interval, {low:.4g} to {high:.4g} V")

    # A trip at an edge of the window means that every trial decided alike
    resolution = (SEARCH_HIGH - SEARCH_LOW) / 2 ** (SEARCH_TRIALS - 1)
    if not SEARCH_LOW + resolution < figures["cmp_offset_v"] < SEARCH_HIGH - resolution:
        raise measure.MeasureError(f"comparator trip {figures['cmp_offset_v']:.4g} V lies at the "
                                   f"edge of the {SEARCH_LOW} to {SEARCH_HIGH} V window")
    return figures


def write_blocks(path, figures):
    """The model's inputs; VOUT at the operating point is a check of the session, not one of them."""
    path.write_text("".join(f"{name} {figures[name]:.9g}\n" for name in BLOCK_FIGURES if name != "vout_v"))


# -----------------------------------------------------------------------------
# Model stage
# -----------------------------------------------------------------------------

def model_figures(log):
    """Figures of the model's testbench; the code is an integer in range and the rail flag 0 or 1."""
    errors = re.findall(r"(?mi)^\s*(?:error|fatal)\b.*$", log)
    if errors:
        raise measure.MeasureError(f"the model reported: {errors[0].strip()}")
    figures = named_values(log, MODEL_FIGURES, "the model")
    code = figures["final_code"]
    if code != int(code) or not 0 <= code < CODES:
        raise measure.MeasureError(f"the model's final code {code:g} is not a code")
    if figures["code_at_rail"] not in (0.0, 1.0):
        raise measure.MeasureError(f"code_at_rail is {figures['code_at_rail']:g}, not 0 or 1")
    return figures


def run_model(folder, blocks):
    program = folder / "model_trim.vvp"
    program.unlink(missing_ok=True)
    steps = [["iverilog", "-g2012", "-o", str(program)] + MODEL_SOURCES,
             ["vvp", "-n", str(program), f"+blocks={blocks}"]]
    log = ""
    for command in steps:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log += done.stdout + done.stderr
        (folder / "model.log").write_text(log)
        if done.returncode != 0:
            raise measure.MeasureError(f"{command[0]} failed; see {folder / 'model.log'}")
    return model_figures(log)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(argv):
    if argv not in ([], ["--blocks-only"]):
        raise measure.MeasureError(__doc__)
    folder = Path(os.environ["SIGNOFF_DIR"])
    blocks = folder / "blocks.txt"
    blocks.unlink(missing_ok=True)

    seed = os.environ.get("SIGNOFF_SEED")
    comparator = folder / "comparator.cir"
    comparator.write_text(comparator_deck(os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"],
                                          int(seed) if seed else None))
    deck = session_deck(os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"], comparator=comparator)
    figures = block_figures(acrun.run("session", deck, folder))
    write_blocks(blocks, figures)
    for name in BLOCK_FIGURES:
        print(f"{name} = {figures[name]:.9g}")

    if argv:
        return
    for name, value in run_model(folder, blocks).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (measure.MeasureError, OSError, KeyError) as error:
        print(f"model_trim.py: {error}", file=sys.stderr)
        sys.exit(1)
