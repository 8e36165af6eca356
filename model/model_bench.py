#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model_bench.py    Block runs, model parameters and mid-band gain check
# ----------------------------------------------------------------------
import datetime
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

import loopbreak  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CHANNEL_BENCH = """\
.include {root}/cells/annec_channel.spice
.include {root}/benches/include/annec_bench.spice
.include {root}/benches/include/annec_static.spice
.include {root}/benches/include/latch_hold.spice
"""

BENCH_LINE = """\
xh vdd 0 sige bath refe vmosr dt5 dt4 dt3 dt2 dt1 dt0 dhalf dckc cmpb outp outn vcm
+ annec_bench gain=5
"""

LNA_BREAKS = ["annec_lna:xminp:1:inp_gate_brk", "annec_lna:xminn:1:inn_gate_brk"]

GAIN_CODES = range(6)
CHAIN_LEVELS_FA = [-4, -2, 2, 4]
MODEL_FREQUENCY_HZ = 1e3


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
def channel_deck(out):
    """Recording at maximum gain: response, input current and noise."""
    return f"""\
.options sparse
{BENCH_LINE}
.control
set num_threads=1
.include benches/include/recording.ngs
.include benches/include/opcheck.ngs
if $opfailed = 0
  alter vsig acmag=1
  ac dec 20 10m 1meg
  wrdata {out}/channel_ac.txt v(outp,outn) v(xh.xdut.lnap,xh.xdut.lnan) v(xh.elp) i(v.xh.vhalf) v(sige,bath)
  noise v(outp,outn) vsig dec 10 1 1meg
  let record_rms = onoise_total
  echo "record_rms = $&record_rms"
end
.endc
.end
"""


def reset_deck():
    """Calibration state: VMOSR at VSS, code 32 with HALF, maximum gain."""
    return f"""\
.options sparse
.param vmosr_level = 0
.param half_level = 1
{BENCH_LINE}
.control
set num_threads=1
op
.include benches/include/opcheck.ngs
if $opfailed = 0
  let lna_offset = v(xh.xdut.lnap) - v(xh.xdut.lnan)
  let output_offset = v(outp) - v(outn)
  echo "lna_offset = $&lna_offset"
  echo "output_offset = $&output_offset"
  noise v(outp,outn) vsig dec 10 1 10meg
  let reset_rms = onoise_total
  echo "reset_rms = $&reset_rms"
end
.endc
.end
"""


def loop_deck():
    """Differential LNA loop opened at the OTA gates, at 1 kHz."""
    return f"""\
{BENCH_LINE}
vbp_lna   xh.xdut.xlna.inp_gate xh.xdut.xlna.inp_gate_brk dc 0 ac 0
vbn_lna   xh.xdut.xlna.inn_gate xh.xdut.xlna.inn_gate_brk dc 0 ac 0 180
ibp_lna   0 xh.xdut.xlna.inp_gate_brk dc 0 ac 0
ibn_lna   0 xh.xdut.xlna.inn_gate_brk dc 0 ac 0 180

.control
set num_threads=1
.include benches/include/recording.ngs
.include benches/include/opcheck.ngs
if $opfailed = 0
  alter vbp_lna acmag=1
  alter vbn_lna acmag=1
  ac lin 1 1k 1k
  let tv = -(v(xh.xdut.xlna.inp_gate) - v(xh.xdut.xlna.inn_gate))/(v(xh.xdut.xlna.inp_gate_brk) - v(xh.xdut.xlna.inn_gate_brk))
  let tv_re = real(tv)
  let tv_im = imag(tv)
  echo "tv_re = $&tv_re"
  echo "tv_im = $&tv_im"
  alter vbp_lna acmag=0
  alter vbn_lna acmag=0
  alter ibp_lna acmag=1
  alter ibn_lna acmag=1
  ac lin 1 1k 1k
  let ireturn = (i(vbp_lna) - i(vbn_lna))/2
  let ireturn_re = real(ireturn)
  let ireturn_im = imag(ireturn)
  echo "ireturn_re = $&ireturn_re"
  echo "ireturn_im = $&ireturn_im"
end
.endc
.end
"""


LNA_ALONE = """\
.include {root}/benches/include/annec_bench.spice

* The LNA and its bias with the bench electrode and sources of the
* channel bench, under the channel's instance names. The VGA and DAC bias
* lines end in a mirror master each.
.subckt annec_lna_alone VDD VSS ELP ELN VCM IBIAS VMOSR
xbias VDD VSS IBIAS ILNA IVGA IDAC annec_bias
xlna  VDD VSS ELP ELN LNAP LNAN VCM VMOSR ILNA annec_lna
XMVGA IVGA IVGA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDAC IDAC IDAC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_lnap LNAP VSS 8f
Cw_lnan LNAN VSS 8f
Cw_ilna ILNA VSS 15f
.ends annec_lna_alone

.subckt annec_lna_bench VDD VSS SIGE BATH REFE VMOSR VCM
xdut VDD VSS ELP REFE VCM IBIAS VMOSR annec_lna_alone
Rspread   SIGE  ESURF  14k    noisy=0
Cdl       ESURF EHALF  98p
Rct       ESURF EHALF  10G    noisy=0
Vhalf     EHALF ELP    0.2
Cpelp     ELP   VSS    0.5p
Rref      REFE  BATH   1k     noisy=0
Cpeln     REFE  VSS    0.5p
Vvcm      VCMS  VSS    {{vcm}}
Rvcm      VCMS  VCM    1k
Ibias     VDD   IBIAS  {{ibias}}
Ribias    IBIAS VSS    100Meg
Cibias    IBIAS VSS    1p
.ends annec_lna_bench

xh vdd 0 sige bath refe vmosr vcm annec_lna_bench
Vdd       vdd   0      {{vdd}}
Vmosr     vmosr 0      {{vmosr_nom}}
Vsig      sige  bath   dc 0
Vrefe     vcm   refe   dc 0
"""


def chain_deck():
    """Chain I-V in place: a current into one OTA gate returns through
    the chain to the LNA output, which the loop moves to carry it. Each
    level is its own operating point, because a DC sweep at femtoamperes
    falls back to gmin stepping at every point. The LNA is solved with
    its bias alone: with the whole channel, one level at tt reached its
    operating point only by the transient fallback, and the VGA, DAC and
    comparator carry no DC current from the LNA."""
    steps = "".join(f"""\
  alter iinj dc={level}f
  op
  let chain_v = v(xh.xdut.lnan) - v(xh.xdut.xlna.inp_gate)
  echo "chain_v_{index} = $&chain_v"
""" for index, level in enumerate(CHAIN_LEVELS_FA))
    return f"""\
{LNA_ALONE.format(root=ROOT)}
Iinj 0 xh.xdut.xlna.inp_gate dc 0

.control
set num_threads=1
op
.include benches/include/lnacheck.ngs
if $opfailed = 0
  let chain_v = v(xh.xdut.lnan) - v(xh.xdut.xlna.inp_gate)
  echo "chain_v_base = $&chain_v"
{steps}end
.endc
.end
"""


def vga_deck(out, vdd):
    """VGA with its DAC on port 3, 1 pF loads, every gain code."""
    lines = [
        "Vdd     vdd   0     {vdd}",
        "Vref    vref  0     {vcm}",
        "Rvcm    vref  vcm   1k",
        "Vinp    inp   vref  dc 0 ac 0.5 pwl(0 0 1 0)",
        "Einn    inn   vref  inp vref -1",
        "xvga    vdd 0 inp inn trp trn outp outn vcm g2 g1 g0 ibv annec_vga",
        "xdac    vdd 0 vcm t5 t4 t3 t2 t1 t0 half trp trn ibd annec_dac",
        "Iibv    ibv   0     {ibias}",
        "Iibd    ibd   0     {ibias}",
        "Vg2     g2    0     0",
        "Vg1     g1    0     0",
        "Vg0     g0    0     0",
        "Vt5     t5    0     {vdd}",
        "Vt4     t4    0     0",
        "Vt3     t3    0     0",
        "Vt2     t2    0     0",
        "Vt1     t1    0     0",
        "Vt0     t0    0     0",
        "Vhalf   half  0     0",
        "Clp     outp  0     1p",
        "Cln     outn  0     1p",
        "",
        ".control",
        "set num_threads=1",
    ]
    for code in GAIN_CODES:
        bits = [(code >> 2) & 1, (code >> 1) & 1, code & 1]
        span = 0.3 / 2 ** code
        lines += [
            f"alter vg2 dc={bits[0] * vdd}",
            f"alter vg1 dc={bits[1] * vdd}",
            f"alter vg0 dc={bits[2] * vdd}",
            "op",
            f"let offset_{code} = v(outp) - v(outn)",
            f"echo \"vga_offset_out_{code} = $&offset_{code}\"",
            "ac dec 20 100 10meg",
            f"wrdata {out}/vga_ac_{code}.txt v(outp,outn)",
            f"alter @vinp[pwl] = [ 0 {-span:.6g} 100u {-span:.6g} 1.1m {span:.6g} ]",
            "tran 12.5u 1.1m 100u 12.5u",
            f"wrdata {out}/vga_dc_{code}.txt v(outp,outn) v(inp,inn)",
            "alter @vinp[pwl] = [ 0 0 1 0 ]",
        ]
    # DAC at maximum gain: codes 0 and 63, and 32 with and without HALF
    lines += [
        "op",
        "let code32 = v(outp) - v(outn)",
        "echo \"dac_code32 = $&code32\"",
        "alter vhalf dc={vdd}",
        "op",
        "let code32_half = v(outp) - v(outn)",
        "echo \"dac_code32_half = $&code32_half\"",
        "alter vhalf dc=0",
        "alter vt5 dc=0",
        "op",
        "let code0 = v(outp) - v(outn)",
        "echo \"dac_code0 = $&code0\"",
    ]
    lines += [f"alter vt{bit} dc={vdd}" for bit in range(6)]
    lines += [
        "op",
        "let code63 = v(outp) - v(outn)",
        "echo \"dac_code63 = $&code63\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def comparator_deck():
    """Comparator noise estimate for its integration phase. ngspice has no
    periodic noise analysis, so the input pair's white noise is taken by
    .noise on a copy of the pair and its tail with the drains held near
    VDD, as at the start of integration. It is integrated over the noise
    bandwidth 1/(2 T) of an integrator that runs for T, which is read from
    a transient of the comparator itself, from the clock edge until the
    drains' common mode has fallen by a quarter of VDD, where the latch
    devices take over."""
    return """\
Vdd   vdd   0  {vdd}
Vcm   cm    0  {vcm}
Vclk  clk   0  PULSE(0 {vdd} 10n 50p 50p 20n 40n)
Rp    cm    inp 10k
Rn    cm    inn 10k
Cp    inp   0  1p
Cn    inn   0  1p
xdut  vdd 0 inp inn clk out annec_comparator
xload out 0 0 vdd vdd load sky130_fd_sc_hd__buf_2

* input stage copy with its drains near VDD
Vip   gate_p cm  dc 0 ac 1
XP1   drain_p gate_p tail 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2   drain_n cm     tail 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP0   tail    vdd    0    0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
RDP   vdd drain_p 1k noisy=0
RDN   vdd drain_n 1k noisy=0

.options sparse
.control
set num_threads=1
op
noise v(drain_p,drain_n) vip dec 10 1meg 100meg
setplot noise1
let white_nv = 1e9*inoise_spectrum[length(inoise_spectrum) - 1]
echo "pair_white_nv = $&white_nv"
tran 5p 40n 0 5p
let drains = (v(xdut.dp) + v(xdut.dn))/2
let edge_v = v(vdd)[0]/2
let fall_v = 0.75*v(vdd)[0]
meas tran clock_s when v(clk)=$&edge_v rise=1
meas tran integrate_s when drains=$&fall_v fall=1
let integrate_ns = 1e9*(integrate_s - clock_s)
echo "integrate_ns = $&integrate_ns"
.endc
.end
"""


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
FAULT_LINE = re.compile(r"^\s*(error|opcheck:|opagree:|latchcheck:)", re.IGNORECASE)


def run_deck(name, title, body, rundir, header, netlist, channel=True, environment=None):
    deck = rundir / f"{name}.sp"
    text = [f"* {title}", f".include {header}", f".include {netlist}"]
    if channel:
        text.append(CHANNEL_BENCH.format(root=ROOT))
    text.append(body)
    deck.write_text("\n".join(text))
    # The run folder takes the simulator's side files, and .spiceinit puts
    # the project root on the source path for the control includes.
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=rundir, capture_output=True, text=True,
                            env=environment)
    log = result.stdout + result.stderr
    (rundir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}")
    faults = [line.strip() for line in log.splitlines() if FAULT_LINE.match(line)]
    if "Transient op finished" in log:
        faults.append("an operating point converged only by ngspice's transient fallback")
    if faults:
        raise MeasureError(f"{name}: " + "; ".join(faults[:5]))
    return measure.parse_figures(log)


def broken_netlist(netlist, rundir):
    breaks = [loopbreak.parse_break(text) for text in LNA_BREAKS]
    path = rundir / "cells_broken.spice"
    path.write_text(loopbreak.apply_breaks(Path(netlist).read_text(), breaks))
    return path


def block_runs(rundir, header, netlist, vdd):
    """Parameters of the model from the block runs, with the transistor
    channel's gain at 1 kHz."""
    parameters = {}
    notes = {}

    # Channel at maximum gain
    figures = run_deck("channel", "Recording channel at maximum gain", channel_deck(rundir),
                       rundir, header, netlist)
    (record_rms,) = measure.require(figures, ["record_rms"], "channel")
    data = measure.read_table(rundir / "channel_ac.txt", 15)
    frequency = data[:, 0]
    channel = data[:, 1] + 1j * data[:, 2]
    lna = data[:, 4] + 1j * data[:, 5]
    electrode = data[:, 7] + 1j * data[:, 8]
    current = data[:, 10] + 1j * data[:, 11]
    source = data[:, 13] + 1j * data[:, 14]
    channel = channel / source
    lna = lna / source

    transistor = measure.response_at(frequency, channel, MODEL_FREQUENCY_HZ)
    lna_mid = measure.response_at(frequency, lna, MODEL_FREQUENCY_HZ)
    admittance = measure.response_at(frequency, current / electrode, MODEL_FREQUENCY_HZ)
    input_cap = admittance.imag / (2 * math.pi * MODEL_FREQUENCY_HZ) - 0.5e-12
    if not 1e-12 < input_cap < 100e-12:
        raise MeasureError(f"channel: LNA input capacitance of {input_cap:.3g} F is not plausible")
    low_hz, high_hz = measure.band_edges(frequency, lna)
    parameters.update(lna_input_cap=input_cap, lna_low_hz=low_hz, lna_high_hz=high_hz,
                      lna_sign=1.0 if math.cos(math.atan2(transistor.imag, transistor.real)) > 0 else -1.0,
                      noise_record_rms=record_rms, noise_record_hz=high_hz)
    notes["transistor_gain"] = abs(transistor)
    notes["transistor_lna_gain"] = abs(lna_mid)

    # Reset state
    figures = run_deck("reset", "Calibration state at maximum gain", reset_deck(),
                       rundir, header, netlist)
    lna_offset, output_offset, reset_rms = measure.require(
        figures, ["lna_offset", "output_offset", "reset_rms"], "reset")
    notes["reset_output_offset"] = output_offset
    parameters.update(lna_offset=lna_offset, noise_reset_rms=reset_rms)

    # LNA loop gain at 1 kHz
    broken = broken_netlist(netlist, rundir)
    figures = run_deck("loop", "LNA differential loop gain at 1 kHz", loop_deck(),
                       rundir, header, broken)
    tv_re, tv_im, ir_re, ir_im = measure.require(
        figures, ["tv_re", "tv_im", "ireturn_re", "ireturn_im"], "loop")
    loop = measure.loop_gain(complex(tv_re, tv_im), complex(ir_re, ir_im))
    parameters.update(lna_loop_gain=abs(loop),
                      lna_loop_phase_deg=math.degrees(math.atan2(loop.imag, loop.real)))

    # Chain nonlinearity
    figures = run_deck("chain", "Pseudo-resistor chain in place", chain_deck(),
                       rundir, header, netlist, channel=False)
    volts = measure.require(figures, [f"chain_v_{index}" for index in range(len(CHAIN_LEVELS_FA))],
                            "chain")
    (base,) = measure.require(figures, ["chain_v_base"], "chain")
    # the injected current leaves the OTA gate, so the gate sits above the output
    chain_ohm, chain_cubic = measure.fit_chain([-base] + [-volt for volt in volts],
                                               [0.0] + [1e-15 * level for level in CHAIN_LEVELS_FA])
    notes["chain_ohm"] = chain_ohm
    parameters.update(chain_cubic=chain_cubic)

    # VGA and DAC
    figures = run_deck("vga", "VGA with its DAC at every gain code", vga_deck(rundir, vdd),
                       rundir, header, netlist, channel=False)
    for code in GAIN_CODES:
        (offset_out,) = measure.require(figures, [f"vga_offset_out_{code}"], "vga")
        data = measure.read_table(rundir / f"vga_ac_{code}.txt", 3)
        response = data[:, 1] + 1j * data[:, 2]
        gain = abs(measure.response_at(data[:, 0], response, MODEL_FREQUENCY_HZ))
        high = measure.upper_edge(data[:, 0], response, MODEL_FREQUENCY_HZ)
        data = measure.read_table(rundir / f"vga_dc_{code}.txt", 4)
        slope, square, cube, fifth = measure.fit_transfer(data[:, 3], data[:, 1])
        parameters.update({f"vga_gain_{code}": gain, f"vga_high_hz_{code}": high,
                           f"vga_square_{code}": square, f"vga_cube_{code}": cube,
                           f"vga_fifth_{code}": fifth})
        notes[f"vga_dc_gain_{code}"] = slope
        notes[f"vga_offset_out_{code}"] = offset_out
    code0, code63, code32, code32_half = measure.require(
        figures, ["dac_code0", "dac_code63", "dac_code32", "dac_code32_half"], "vga")
    gain5 = parameters["vga_gain_5"]
    step = (code63 - code0) / 63 / gain5
    if step <= 0:
        raise MeasureError("vga: a higher trim code does not raise the output")
    parameters.update(dac_step=step, dac_half=(code32 - code32_half) / gain5 / step,
                      vga_offset=code32 / gain5 - 0.5 * step)
    noise_hz = parameters["vga_high_hz_5"]
    parameters.update(noise_reset_hz=noise_hz)

    # Comparator noise estimate
    figures = run_deck("comparator", "Comparator noise over its integration phase", comparator_deck(),
                       rundir, header, netlist, channel=False)
    white_nv, integrate_ns = measure.require(figures, ["pair_white_nv", "integrate_ns"], "comparator")
    comparator_rms = measure.integrator_noise(white_nv * 1e-9, integrate_ns * 1e-9)
    parameters.update(comparator_noise_rms=comparator_rms, comparator_offset=0.0)

    # Spreads and the release pedestal come from the mismatch runs of the
    # calibration record
    parameters.update(lna_offset_sigma=0.0, vga_offset_sigma=0.0,
                      comparator_offset_sigma=0.0, dac_unit_sigma=0.0,
                      pedestal=0.0, pedestal_sigma=0.0)
    return parameters, notes


# ----------------------------------------------------------------------
# Parameter file and model run
# ----------------------------------------------------------------------
ORDER = ["lna_loop_gain", "lna_loop_phase_deg", "lna_input_cap", "lna_low_hz", "lna_high_hz",
         "lna_sign", "chain_cubic", "lna_offset", "lna_offset_sigma"] + \
        [f"vga_{what}_{code}" for code in GAIN_CODES for what in
         ("gain", "high_hz", "square", "cube", "fifth")] + \
        ["vga_offset", "vga_offset_sigma", "dac_step", "dac_half", "dac_unit_sigma",
         "comparator_offset", "comparator_offset_sigma", "comparator_noise_rms",
         "pedestal", "pedestal_sigma",
         "noise_record_rms", "noise_record_hz", "noise_reset_rms", "noise_reset_hz"]


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def write_parameters(path, parameters, corner):
    missing = [name for name in ORDER if name not in parameters]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    lines = [f"# Generated by model/model_bench.py, bench model of signoff/annec.toml, from the "
             f"block runs at corner {corner} on commit {commit()}, "
             f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d}. Do not edit."]
    lines += [f"{name:<26} {parameters[name]:.6e}" for name in ORDER]
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(workdir, step_ns):
    binary = Path(workdir) / f"annec_model_{step_ns:g}.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), f"-Pannec_model_tb.STEP_NS={step_ns}",
         str(ROOT / "model" / "annec_channel.sv"), str(ROOT / "model" / "annec_model_tb.sv")],
        capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError("iverilog: " + (result.stderr.strip() or "failed"))
    return binary


def run_model(binary, params, out, frequency_hz, amplitude, gain_code, periods, settle,
              workdir, seed_args=()):
    result = subprocess.run(
        ["vvp", "-n", str(binary), f"+annec_params={params}", f"+out={out}",
         f"+frequency={frequency_hz}", f"+amplitude={amplitude}", f"+gain={gain_code}",
         f"+periods={periods}", f"+settle={settle}", *seed_args],
        cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in log or "error" in log.lower():
        raise MeasureError("model run: " + log.strip()[-400:])
    data = measure.read_table(out, 2)
    return data


def model_gain(params, workdir):
    step_ns = 1e9 / (MODEL_FREQUENCY_HZ * 500)
    binary = compile_model(workdir, step_ns)
    amplitude = 10e-6
    data = run_model(binary, params, Path(workdir) / "model_1k.txt", MODEL_FREQUENCY_HZ, amplitude,
                     5, 20, 10, workdir)
    (fundamental,) = measure.harmonic_amplitudes(data[:, 1], step_ns * 1e-9, MODEL_FREQUENCY_HZ, 1)
    return fundamental / amplitude


def main():
    try:
        rundir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model_bench: the sign-off environment lacks {error}", file=sys.stderr)
        return 2
    try:
        parameters, notes = block_runs(rundir, header, netlist, vdd)
        params = rundir / f"annec_model_{corner}.params"
        write_parameters(params, parameters, corner)
        gain = model_gain(params, rundir)
        equation = lna_equation(parameters)
    except (MeasureError, loopbreak.BreakError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    transistor = notes["transistor_gain"]
    print(f"model_gain_db = {20 * math.log10(gain):.4f}")
    print(f"transistor_gain_db = {20 * math.log10(transistor):.4f}")
    print(f"lna_equation_db = {20 * math.log10(equation):.4f}")
    print(f"transistor_lna_db = {20 * math.log10(notes['transistor_lna_gain']):.4f}")
    print(f"gain_error_db = {measure.gain_error_db(gain, transistor):.4f}")
    return 0


def lna_equation(parameters):
    from_model = ModelConstants()
    loop = parameters["lna_loop_gain"] * complex(math.cos(math.radians(parameters["lna_loop_phase_deg"])),
                                                 math.sin(math.radians(parameters["lna_loop_phase_deg"])))
    divider = from_model.electrode / (from_model.electrode + from_model.routing + parameters["lna_input_cap"])
    return from_model.cs / from_model.cf * abs(loop / (1 + loop)) * divider


class ModelConstants:
    """Design values held as constants by model/annec_channel.sv."""

    def __init__(self):
        text = (ROOT / "model" / "annec_channel.sv").read_text()
        values = dict(re.findall(r"localparam real (\w+)\s*=\s*([-+0-9.eE]+);", text))
        try:
            self.cs = float(values["CS"])
            self.cf = float(values["CF"])
            self.electrode = float(values["ELECTRODE"])
            self.routing = float(values["ROUTING"])
        except KeyError as error:
            raise MeasureError(f"model/annec_channel.sv holds no {error}")


if __name__ == "__main__":
    sys.exit(main())
