"""Model bench: the real-number model's unit step against the transistors' at every trim code.

The model's parameters are fitted from three transistor runs at the bench's corner: trim_dac's
operating points at the ends of its span and with the half-LSB section on, its output
resistance and vctrl's load for the settling time constant, and the stage pair's step at
seventeen vctrl levels half a code off the DAC's levels. The transistors' own figure is a
second circuit in which trim_dac itself drives the stage pair at each of the 512 codes, so
no point of the comparison is a point of the fit.
"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasurementError

CODES = 512
FIT_POINTS = 17
FLO_HZ = 960e6
LO_EDGE = "60p"
# The fit runs at 5 ps, the step cap of the stage bench. A 10 ps cap moved the step of the
# comparison by 0.04 ps at most (tt, 20 codes) and takes its 512 transients under the CPU budget.
FIT_STEP_CAP = "5p"
COMPARE_STEP_CAP = "10p"
DECOUPLING = "sky130_fd_pr__cap_mim_m3_1 w=70 l=70"
RUN = "1.45n"
FIRST = "xfirst in_p in_n first_p first_n vctrl vdd 0 stage_lead"
ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "phasetree_model.sv", ROOT / "model" / "step_table.sv"]

# CIRCUITS
CODE_SOURCES = [f"vcode{bit} code{bit} 0 dc 0" for bit in range(9)] + ["vhalf half 0 dc 0"]
DAC = "xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 half vctrl vdd 0 trim_dac"


def lo_source(vdd):
    """Differential LO at 960 MHz with 60 ps edges through 50 ohm."""
    return [".param period = {1/960e6}",
            f"vlo_p source_p 0 pulse(0 {vdd} 0 {LO_EDGE} {LO_EDGE} {{period/2-{LO_EDGE}}} {{period}})",
            f"vlo_n source_n 0 pulse({vdd} 0 0 {LO_EDGE} {LO_EDGE} {{period/2-{LO_EDGE}}} {{period}})",
            "rlo_p source_p in_p 50", "rlo_n source_n in_n 50"]


STAGE_INPUT = [".subckt stage_input in_p in_n vdd vss",
               *[f"x{kind}_{side} open_{side} in_{side} {rail} {rail} sky130_fd_pr__{kind}fet_01v8 {size}"
                 for side in "pn" for kind, rail, size in (
                     ("n", "vss", "w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78"),
                     ("p", "vdd", "w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98"))],
               ".ends"]


def pair_after(driver_type, label):
    """A lead and a lag stage behind one driver, each read two tree stages further on."""
    lines = [f"xdrive_{label} first_p first_n drive_{label}_p drive_{label}_n vctrl vdd 0 {driver_type}"]
    for kind in ("lead", "lag"):
        name = f"{kind}_{label}"
        lines += [f"x{name} drive_{label}_p drive_{label}_n {name}_p {name}_n vctrl vdd 0 stage_{kind}",
                  f"x{name}_next {name}_p {name}_n {name}_next_p {name}_next_n vctrl vdd 0 stage_lead",
                  f"x{name}_far {name}_next_p {name}_next_n {name}_far_p {name}_far_n vctrl vdd 0 stage_lead",
                  f"xload_{name} {name}_p {name}_n vdd 0 stage_input",
                  f"xload_{name}_next {name}_next_p {name}_next_n vdd 0 stage_input",
                  f"xload_{name}_far1 {name}_far_p {name}_far_n vdd 0 stage_input",
                  f"xload_{name}_far2 {name}_far_p {name}_far_n vdd 0 stage_input"]
    return lines


def step_measures(label):
    """Control lines that leave the rising and falling step behind a driver in ps."""
    return [f"meas tran start_rise_{label} when v(drive_{label}_n)=$&middle rise=1",
            f"meas tran start_fall_{label} when v(drive_{label}_p)=$&middle fall=1",
            f"let from_rise = start_rise_{label}",
            f"let from_fall = start_fall_{label}",
            *[f"meas tran {kind}_{edge}_{label} when v({kind}_{label}_far_{side})=$&middle {edge}=1 td=$&from_{edge}"
              for kind in ("lead", "lag") for side, edge in (("n", "rise"), ("p", "fall"))],
            f"let step_{label} = ((lag_rise_{label} - lead_rise_{label}) + (lag_fall_{label} - lead_fall_{label}))*0.5e12"]


def code_alters(code_expression):
    """Control lines that set the nine code sources from a vector expression."""
    lines = []
    for bit in range(9):
        lines += [f"let bit = floor(({code_expression})/{2 ** bit}) - 2*floor(({code_expression})/{2 ** (bit + 1)})",
                  "let drive = bit*supply",
                  f"alter vcode{bit} dc = $&drive"]
    return lines


def deck(title, header, netlist, body, control):
    return "\n".join([title, f".include {header}", f".include {netlist}", *body,
                      ".control", "set num_threads=1", *control, ".endc", ".end", ""])


def dac_deck(header, netlist, vdd):
    """Operating points of trim_dac, and vctrl's pole with the IP's stages on it."""
    loads = [f"xbuf{leaf} leaf_p{leaf} leaf_n{leaf} ph_p{leaf} ph_n{leaf} vctrl vdd 0 out_buf" for leaf in range(8)]
    leaves = " ".join([f"leaf_p{leaf}" for leaf in range(8)] + [f"leaf_n{leaf}" for leaf in range(8)])
    body = [f".csparam supply={vdd}", f"vdd vdd 0 {vdd}", *CODE_SOURCES, DAC,
            "iprobe 0 vctrl dc 0 ac 1",
            # The LO is held still, so every stage rests with one node of each side high.
            f"vlo_p source_p 0 {vdd}", "vlo_n source_n 0 0", "rlo_p source_p in_p 50", "rlo_n source_n in_n 50",
            f"xtree in_p in_n vctrl {leaves} rep rep_n grd grd_n ref ref_n vdd 0 phase_tree",
            "xpd rep rep_n grd grd_n ref ref_n vctrl 0 pd_early pd_guard vdd 0 phase_det", *loads,
            ".include benches/mixer_loads.spice",
            "xloads ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 0"
            " mixer_loads"]
    control = ["let levels = vector(4)", "let resistance = 0", "let tau_ns = 0"]
    for index, (code, half) in enumerate(((0, 0), (511, 0), (256, 0), (256, 1))):
        control += code_alters(str(code))
        control += [f"alter vhalf dc = {vdd * half}", "op", f"let const.levels[{index}] = v(vctrl)", "destroy all"]
    control += code_alters("256")
    control += ["alter vhalf dc = 0", "ac lin 1 1meg 1meg",
                "let const.resistance = real(v(vctrl))",
                "let const.tau_ns = -imag(v(vctrl))/(real(v(vctrl))*2*pi*1meg)*1e9",
                "destroy all",
                "let dac_top_v = levels[0]", "let dac_bottom_v = levels[1]",
                "let dac_lsb_v = (levels[0] - levels[1])/511",
                "let dac_half_lsb = (levels[2] - levels[3])/dac_lsb_v",
                *[f'echo "{name} = ${name}"'.replace("$", "$&")
                  for name in ("dac_top_v", "dac_bottom_v", "dac_lsb_v", "dac_half_lsb", "resistance", "tau_ns")]]
    return deck("model bench: trim_dac levels and the pole of vctrl", header, netlist, body, control)


def fit_deck(header, netlist, vdd, levels):
    """The step behind a lead and a lag driver at each fit level of vctrl, from a stiff source."""
    body = [f".csparam supply={vdd}", f"vdd vdd 0 {vdd}", "vtrim trim 0 0", "rtrim trim vctrl 50",
            # 11 pF keeps the few stages here from moving their own vctrl, so the step is the stages' own.
            f"xdecouple vctrl 0 {DECOUPLING}",
            *lo_source(vdd), *STAGE_INPUT, FIRST,
            *pair_after("stage_lead", "lead"), *pair_after("stage_lag", "lag")]
    control = [f"let levels = vector({len(levels)})",
               *[f"let levels[{index}] = {level:.9g}" for index, level in enumerate(levels)],
               "let k = 0", f"while k < {len(levels)}",
               "let level = levels[k]", "alter vtrim dc = $&level",
               "save v(vctrl) " + " ".join(f"v(drive_{label}_{side}) v({kind}_{label}_far_{side})"
                                           for label in ("lead", "lag") for side in "pn" for kind in ("lead", "lag")),
               f"tran {FIT_STEP_CAP} {RUN}", "let middle = supply/2", "let vctrl_v = v(vctrl)[0]",
               *step_measures("lead"), *step_measures("lag"),
               "let pair = step_lag - step_lead",
               'echo "fit $&vctrl_v $&step_lead $&pair"',
               "destroy all", "let k = k + 1", "end"]
    return deck("model bench: stage steps at the fit levels", header, netlist, body, control)


def compare_deck(header, netlist, vdd):
    """The step behind a lead driver with trim_dac itself on vctrl, at every code."""
    body = [f".csparam supply={vdd}", f"vdd vdd 0 {vdd}",
            *[f"vcode{bit} source{bit} 0 dc 0" for bit in range(9)],
            *[f"rcode{bit} source{bit} code{bit} 50" for bit in range(9)], "vhalf half 0 dc 0", DAC,
            # The same decoupling as the fit's, so that the stages' own kicks on vctrl are alike in both.
            f"xdecouple vctrl 0 {DECOUPLING}",
            *lo_source(vdd), *STAGE_INPUT, FIRST,
            # the lag driver's input, so that the first stage is loaded as in the fit
            "xload_first first_p first_n vdd 0 stage_input",
            *pair_after("stage_lead", "lead")]
    control = ["let code = 0", f"while code < {CODES}", *code_alters("code"),
               "save v(vctrl) " + " ".join(f"v(drive_lead_{side}) v({kind}_lead_far_{side})"
                                           for side in "pn" for kind in ("lead", "lag")),
               f"tran {COMPARE_STEP_CAP} {RUN}", "let middle = supply/2", "let vctrl_v = v(vctrl)[0]",
               *step_measures("lead"),
               'echo "code $&code $&vctrl_v $&step_lead"',
               "destroy all", "let code = code + 1", "end"]
    return deck("model bench: stage step with trim_dac at every code", header, netlist, body, control)


# RUNS
def run(folder, name, text):
    """Runs one deck and returns its log; any error or a failed measure voids the run."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    lowered = log.lower()
    if done.returncode != 0 or "error" in lowered or "failed" in lowered:
        raise MeasurementError(f"ngspice failed on {name}; see {name}.log")
    return log


def figures(log, names):
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            values[words[0]] = float(words[2])
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} in the log")
    return values


def rows(log, tag, columns):
    table = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == tag:
            if len(words) != columns + 1:
                raise MeasurementError(f"garbled line: {line}")
            table.append([float(word) for word in words[1:]])
    if not table:
        raise MeasurementError(f"no {tag} lines in the log")
    return np.array(table)


def fit_levels(top, lsb):
    """Fit levels on half codes from -0.5 to 511.5, so that none is a level of the DAC."""
    codes = -0.5 + (CODES / (FIT_POINTS - 1)) * np.arange(FIT_POINTS)
    return np.sort(top - lsb * codes)


def write_parameters(path, dac, fit):
    lines = [f"dac_top_v {dac['dac_top_v']:.9g}", f"dac_lsb_v {dac['dac_lsb_v']:.9g}",
             f"dac_half_lsb {dac['dac_half_lsb']:.9g}", f"dac_tau_ns {dac['tau_ns']:.9g}"]
    lines += [f"stage {level:.9g} {step:.9g} {pair:.9g}" for level, step, pair in fit[np.argsort(fit[:, 0])]]
    path.write_text("\n".join(lines) + "\n")


def model_steps(folder, parameters):
    """The model's step at every code, from Icarus."""
    build = folder / "step_table.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(build), *map(str, MODEL_SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"iverilog failed: {done.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(build), f"+parameters={parameters}"], capture_output=True, text=True)
    (folder / "step_table.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise MeasurementError("the model failed; see step_table.log")
    table = rows(done.stdout, "step", 2)
    if len(table) != CODES or not np.array_equal(table[:, 0], np.arange(CODES)):
        raise MeasurementError(f"the model gave {len(table)} codes, not {CODES}")
    return table[:, 1]


def compare(model_ps, transistor_ps, flo_hz=FLO_HZ):
    """Largest |model - transistors| over the codes, in ps and in degrees at flo_hz, and its code."""
    model_ps = np.asarray(model_ps, dtype=float)
    transistor_ps = np.asarray(transistor_ps, dtype=float)
    if model_ps.shape != transistor_ps.shape or model_ps.ndim != 1 or not len(model_ps):
        raise MeasurementError("the model and the transistors cover different codes")
    if not np.all(np.isfinite(model_ps)) or not np.all(np.isfinite(transistor_ps)):
        raise MeasurementError("a step is not a finite number")
    difference = np.abs(model_ps - transistor_ps)
    worst = int(np.argmax(difference))
    return difference[worst], difference[worst] * 1e-12 * flo_hz * 360.0, worst


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: environment: {error}", file=sys.stderr)
        return 1
    try:
        # FIT
        log = run(folder, "dac", dac_deck(header, netlist, vdd))
        dac = figures(log, ["dac_top_v", "dac_bottom_v", "dac_lsb_v", "dac_half_lsb", "resistance", "tau_ns"])
        log = run(folder, "fit", fit_deck(header, netlist, vdd, fit_levels(dac["dac_top_v"], dac["dac_lsb_v"])))
        fit = rows(log, "fit", 3)
        if len(fit) != FIT_POINTS:
            raise MeasurementError(f"{len(fit)} fit points, not {FIT_POINTS}")
        parameters = folder / "model.txt"
        write_parameters(parameters, dac, fit)

        # MODEL AGAINST THE TRANSISTORS
        model_ps = model_steps(folder, parameters)
        log = run(folder, "compare", compare_deck(header, netlist, vdd))
        table = rows(log, "code", 3)
        if len(table) != CODES or not np.array_equal(table[:, 0], np.arange(CODES)):
            raise MeasurementError(f"the transistors gave {len(table)} codes, not {CODES}")
        worst_ps, worst_deg, worst_code = compare(model_ps, table[:, 2])
    except (MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(parameters.read_text(), end="")
    print(f"worst code: {worst_code}, model {model_ps[worst_code]:.3f} ps, transistors {table[worst_code, 2]:.3f} ps")
    print(f"dac_rout_ohm = {dac['resistance']:.4g}")
    print(f"dac_tau_ns = {dac['tau_ns']:.4g}")
    print(f"step_code0_ps = {table[0, 2]:.4g}")
    print(f"step_code511_ps = {table[-1, 2]:.4g}")
    print(f"step_diff_max_ps = {worst_ps:.4g}")
    print(f"step_diff_max_deg = {worst_deg:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
