#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  model_bench.py  Model parameters from block runs, against transistors
# ------------------------------------------------------------------------------
import math
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from seq_timing import TimingError, read_timing  # noqa: E402

# ---- Plan ------------------------------------------------------------------------
T_INT          = 20e-6
PIXEL_CURRENTS = (2e-9, 10e-9, 50e-9)
CHECK_CURRENT  = 30e-9
FIT_POINT      = (3.3, 27.0)
HOLD_POINTS    = ((3.0, 0.0), (3.6, 0.0), (3.0, 70.0), (3.6, 70.0))
CODE           = model.CODE_FRAME
STATIC_LIMIT   = 0.02

# Held outputs for A_OL, as V_BUS plus these; the last is VDD - 0.35 V
AOL_LEVELS = (-0.05, 0.1, 0.3, 0.5, 0.7, 0.9, 1.1)

# Judged frames of the clocked decks, timed as in the injection bench: frame n
# starts at 20n - 8 us, and its select opens at 20n + 11.012 us and is sampled
# 4 ns before it ends. The 2 nA pixel needs seven frames to settle, and the
# 30 nA pixel five.
CHARGE_FRAME  = 7
READOUT_FRAME = 5
Q_CAP         = "1p"


def check_timing():
    """The clocked decks' phases are written for 2 us slots of 20 us frames."""
    timing = read_timing()
    if not (math.isclose(timing["t_slot"], 2e-6) and math.isclose(timing["t_frame"], T_INT)):
        raise BenchError("benches/timing.inc no longer has the slots that the clocked decks "
                         "are written for")


def frame_times(frame):
    """Start of the averaging window, reset opening, sample and stop, in s."""
    reset_open = (20 * frame + 11) * 1e-6
    return (reset_open - 19e-6, reset_open + 5e-9, reset_open + 0.996e-6,
            f"{(reset_open + 1.1e-6) * 1e6:.1f}u")


RUN_MINUTES = 20

FAILURE = re.compile(r"timestep too small|simulation\(s\) aborted|interrupted due to error|"
                     r"^\s*error\b|^\s*fatal|singular matrix|no such vector",
                     re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


# ---- Decks -----------------------------------------------------------------------
def top(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", ""]


def control(lines):
    return [".control", "set num_threads=1", *lines, "echo \"deck_done = 1\"", "quit 0",
            ".endc", ".end", ""]


def amplifier_deck(header, netlist):
    """A_OL at held outputs, unity-gain frequency into 3 pF, input noise density."""
    lines = top("Kaimir model: amplifier gain over the swing", header, netlist)
    lines += ["VDD   vdd   0     {vdd}",
              "VBS   vbs   0     {vdd/2}",
              "",
              "* ES holds the output at TARG through a DC servo, and A_OL is the output",
              "* over the differential input that is left",
              ".subckt aolfix VDD VBS TARG cl=2p",
              "RB    VBS   VB    50",
              "IBI   0     IB    5u",
              "VAC   INP   VB    dc 0 ac 1",
              "XA    INP   INN   AO  IB  VDD 0 kaimir_amp",
              "CL    AO    0     {cl}",
              "ES    INN   VB    AO  TARG 1",
              ".ends aolfix",
              ""]
    levels = [f"{{vdd/2{level:+.3f}}}" for level in AOL_LEVELS] + ["{vdd-0.35}"]
    for index, level in enumerate(levels):
        lines += [f"VT{index}   t{index}   0     {level}",
                  f"XA{index}   vdd   vbs   t{index}  aolfix",
                  f".nodeset v(xa{index}.ao)={level} v(xa{index}.inn)={{vdd/2}}"]
    lines += ["VTG   tg    0     {vdd/2+0.3}",
              "XAG   vdd   vbs   tg  aolfix cl=3p",
              ".nodeset v(xag.ao)={vdd/2+0.3} v(xag.inn)={vdd/2}",
              ""]
    body = ["ac lin 1 1 1"]
    for index in range(len(levels)):
        body += [f"let a{index} = mag(v(xa{index}.ao)/(v(xa{index}.inp)-v(xa{index}.inn)))",
                 f"echo \"aol_{index} = $&a{index}\""]
    body += ["ac dec 40 100k 1g",
             "let again = mag(v(xag.ao)/(v(xag.inp)-v(xag.inn)))",
             "let gbw = -1",
             "meas ac gbw when again=1 fall=1",
             "if gbw < 0",
             "  echo \"error: unity-gain frequency not found\"",
             "  quit 1",
             "end",
             "echo \"gbw_hz = $&gbw\"",
             "noise v(xag.ao) v.xag.vac lin 1 1meg 1meg",
             "let en = inoise_spectrum",
             "echo \"en_v_rthz = $&en\""]
    return "\n".join(lines + control(body))


def capacitance_deck(header, netlist):
    """C_FB of every code with the reset switch open, C_SUM at code 16, C_INT."""
    lines = top("Kaimir model: feedback and summing-node capacitance", header, netlist)
    lines += ["VDD   vdd   0     {vdd}",
              "VBS   vbs   0     {vdd/2}",
              "VHI   hi    0     {vdd}",
              "",
              "* One bank a bit, SUM driven and OUT held",
              "VC0   cs0   0     dc {vdd/2} ac 1",
              "VO0   co0   0     {vdd/2}",
              "XC0   cs0   co0   vbs 0  0  0  0  0  vdd 0 kaimir_cfb"]
    for bit in range(5):
        pins = ["hi" if b == bit else "0 " for b in range(5)]
        lines += [f"VC{bit + 1}   cs{bit + 1}   0     dc {{vdd/2}} ac 1",
                  f"VO{bit + 1}   co{bit + 1}   0     {{vdd/2}}",
                  f"XC{bit + 1}   cs{bit + 1}   co{bit + 1}   vbs {' '.join(pins)} vdd 0 kaimir_cfb"]
    lines += ["",
              "* Reset switch, open",
              "VCR   csr   0     dc {vdd/2} ac 1",
              "VOR   cor   0     {vdd/2}",
              "XR    csr   cor   0   vdd 0 kaimir_rst",
              "",
              "* Summing node at code 16 with the selected pixel's C_INT, as drawn",
              "VSM   sum   0     dc {vdd/2} ac 1",
              "VOM   out   0     {vdd/2}",
              "IBA   0     iba   5u",
              "XA    vbs   sum   out iba vdd 0 kaimir_amp",
              "XF    sum   out   vbs 0 0 0 0 hi vdd 0 kaimir_cfb",
              "XRM   sum   out   0   vdd 0 kaimir_rst",
              "XBUS  sum   0     cparasitic c=5p",
              "XCI   sum   vbs   cap_cmim w=36.5u l=36.5u",
              "",
              "* C_INT alone",
              "VCI   ci    0     dc {vdd/2} ac 1",
              "XCIA  ci    0     cap_cmim w=36.5u l=36.5u",
              ""]
    body = ["ac lin 1 10k 10k"]
    for index in range(6):
        body += [f"let c{index} = abs(imag(i(vo{index})))/(2*pi*10k)",
                 f"echo \"cbit_{index} = $&c{index}\""]
    body += ["let crst = abs(imag(i(vor)))/(2*pi*10k)",
             "let csum = abs(imag(i(vsm)))/(2*pi*10k)",
             "let cint = abs(imag(i(vci)))/(2*pi*10k)",
             "echo \"c_rst = $&crst\"",
             "echo \"c_sum = $&csum\"",
             "echo \"c_int = $&cint\""]
    return "\n".join(lines + control(body))


def bias_lines():
    return ["VDD    vdd    0      {vdd}",
            "VBSRC  vbsrc  0      {vdd/2}",
            "RBUS   vbsrc  vbus   50",
            "IBIAS  vdd    ibias  5u",
            "RIBIAS vdd    ibias  10meg",
            "XBIAS  ibias  vbus   vpix vpix vtc vcn ibamp ibinj vdd 0 kaimir_bias",
            "XGREF  ibias  vtc    0      gref greft gref greft vdd 0 kaimir_gref",
            "XWVB   vbus   0      cparasitic c=0.5p",
            "XWVP   vpix   0      cparasitic c=0.5p",
            ""]


def core_lines():
    """Bus, amplifier, reset switch and C_FB at code 16, loaded by the next stage."""
    return ["XBUS   bus    0      cparasitic c=5p",
            "XAMP   vbus   bus    out ibamp vdd 0 kaimir_amp",
            "XRST   bus    out    rst vdd 0 kaimir_rst",
            "XCFB   bus    out    vbus lo lo lo lo hi vdd 0 kaimir_cfb",
            "RTHI   vdd    hi     50",
            "RTLO   lo     0      50",
            "XLOAD  out    0      cparasitic c=2p"]


def phase_lines(with_reset):
    """Clamp until 10 us, then slot 0 of every 20 us frame, as in the injection bench."""
    lines = ["VSELC  selc   0      pwl(0 {vdd} 10u {vdd} 10.002u 0)",
             "VSELS  sels   selc   pulse(0 {vdd} 11.012u 2n 2n 0.984u 20u)",
             "RSEL   sels   sel    50",
             "VHLDS  hlds   0      pulse(0 {vdd} 10u 2n 2n 3.998u 20u)",
             "RHLD   hlds   hold   50",
             "XWSEL  sel    0      cparasitic c=40f",
             "XWHLD  hold   0      cparasitic c=40f"]
    if with_reset:
        lines += ["VRSTS  rsts   0      pulse({vdd} 0 11u 2n 2n 1.008u 2u)",
                  "RRST   rsts   rst    50",
                  "XWRST  rst    0      cparasitic c=30f"]
    return lines + [""]


def pixel_static_deck(header, netlist):
    """V_IN and g_in of the pixel at its static point, C_INT shorted for DC."""
    lines = top("Kaimir model: pixel static bias and input conductance", header, netlist)
    lines += bias_lines()
    lines += ["* The clamp decode's stacked PMOS leaves a node floating in this state. With",
              "* the default gmin Newton fails at tt, and ngspice's transient fallback stops",
              "* before VPIX has settled, so gmin is raised to 10 pS.",
              ".options gmin=1e-11",
              "VSEL   sel    0      0",
              "VHOLD  hold   0      0",
              "IDET   in     0      dc 10n ac 1",
              "XPIX   in     0      vpix vbus vbus sel hold gref vcn 0 kaimir_pixel",
              "* The mirror current closes through the shorted C_INT",
              "VHL    xpix.h xpix.l 0",
              ""]
    body = []
    for index, current in enumerate(PIXEL_CURRENTS):
        body += [f"alter idet dc = {current:.4g}",
                 "ac lin 1 1 1",
                 f"let gin{index} = 1/mag(v(in))",
                 f"echo \"g_in_{index} = $&gin{index}\"",
                 "op",
                 f"let vop{index} = v(in)",
                 f"echo \"static_vdet_{index} = $&vop{index}\""]
    return "\n".join(lines + control(body))


def pixel_readout_deck(header, netlist):
    """Clocked pixels, each read by an ideal charge amplifier of its own."""
    lines = top("Kaimir model: pixel charge into an ideal charge amplifier", header, netlist)
    lines += bias_lines()
    lines += ["* Bench instruments: the bus is a virtual ground at V_BUS, and 1 pF turns",
              "* the charge into volts. An integral of the bus current missed about 1% of",
              "* the fast charge step at select, so the charge is read as a voltage.",
              "VBH    bush   0      {vdd/2}",
              ".model swq sw(vt={vdd/2} vh=0.01 ron=10 roff=1e14)"]
    for index, current in enumerate(PIXEL_CURRENTS):
        lines += [f"VSNS{index}  in{index}    det{index}   0",
                  f"IDET{index}  det{index}   0      {current:.4g}",
                  f"RSH{index}   det{index}   0      100meg",
                  f"XCD{index}   det{index}   0      cparasitic c=1p",
                  f"XPIX{index}  in{index}    0      vpix bus{index} vbus sel hold gref vcn 0 kaimir_pixel",
                  f"EQ{index}    qo{index}    0      bush bus{index} 1e6",
                  f"CQ{index}    bus{index}   qo{index}    {Q_CAP}",
                  f"SQ{index}    bus{index}   qo{index}    rst 0 swq"]
    lines += [""] + phase_lines(True)
    start, reset_open, sample, stop = frame_times(CHARGE_FRAME)
    saves = " ".join([f"v(in{k}) i(vsns{k}) v(qo{k})" for k in range(len(PIXEL_CURRENTS))])
    body = [f"save {saves} v(bush)", f"tran 10n {stop}"]
    for index in range(len(PIXEL_CURRENTS)):
        body += [f"let iin{index} = 1",
                 f"let vin{index} = 1",
                 f"let qa{index} = 10",
                 f"let qb{index} = 10",
                 f"let vq{index} = v(qo{index})-v(bush)",
                 f"meas tran iin{index} avg i(vsns{index}) from={start:.6g} to={start + 20e-6:.6g}",
                 f"meas tran vin{index} avg v(in{index}) from={start:.6g} to={start + 20e-6:.6g}",
                 f"meas tran qa{index} find vq{index} at={reset_open:.6g}",
                 f"meas tran qb{index} find vq{index} at={sample:.6g}",
                 f"if iin{index} = 1 or vin{index} = 1 or qa{index} = 10 or qb{index} = 10",
                 "  echo \"error: a measure of the charge-amplifier frame did not run\"",
                 "  quit 1",
                 "end",
                 f"let q{index} = (qb{index}-qa{index})*{Q_CAP}",
                 f"echo \"iin_{index} = $&iin{index}\"",
                 f"echo \"vdet_{index} = $&vin{index}\"",
                 f"echo \"qbus_{index} = $&q{index}\""]
    return "\n".join(lines + control(body))


def core_offset_deck(header, netlist):
    """Output after reset with no pixel selected, code 16."""
    lines = top("Kaimir model: readout offset after reset", header, netlist)
    lines += bias_lines()
    lines += core_lines()
    lines += ["VRSTS  rsts   0      pulse({vdd} 0 11u 2n 2n 1.008u 2u)",
              "RRST   rsts   rst    50",
              "XWRST  rst    0      cparasitic c=30f",
              ""]
    body = ["save v(out) v(vbus)",
            "tran 10n 16u",
            "let vo = 10",
            "let vdiff = v(out)-v(vbus)",
            "meas tran vo find vdiff at=15.996u",
            "if vo = 10",
            "  echo \"error: the offset measure did not run\"",
            "  quit 1",
            "end",
            "echo \"v_os = $&vo\""]
    return "\n".join(lines + control(body))


def readout_deck(header, netlist, current):
    """One pixel read through the charge amplifier at code 16, on transistors."""
    lines = top(f"Kaimir model check: one pixel at {current * 1e9:g} nA through the readout",
                header, netlist)
    lines += bias_lines()
    lines += ["VSNS   in     det    0",
              f"IDET   det    0      {current:.4g}",
              "RSH    det    0      100meg",
              "XCDET  det    0      cparasitic c=1p",
              "XPIX   in     0      vpix bus vbus sel hold gref vcn 0 kaimir_pixel"]
    lines += core_lines() + [""] + phase_lines(True)
    start, _, sample, stop = frame_times(READOUT_FRAME)
    body = ["save v(out) v(vbus) i(vsns)",
            f"tran 10n {stop}",
            "let iin = 1",
            "let vs = 10",
            f"meas tran iin avg i(vsns) from={start:.6g} to={start + 20e-6:.6g}",
            "let vdiff = v(out)-v(vbus)",
            f"meas tran vs find vdiff at={sample:.6g}",
            "if iin = 1 or vs = 10",
            "  echo \"error: a measure of the judged frame did not run\"",
            "  quit 1",
            "end",
            "echo \"iin = $&iin\"",
            "echo \"signal_v = $&vs\""]
    return "\n".join(lines + control(body))


# ---- Runs ------------------------------------------------------------------------
def header_at(text, vdd, temp):
    """The corner's header with its supply and temperature replaced."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+[ \t]*$", f".temp {temp}", text)
    text, vdds = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={vdd}", text)
    if temps != 1 or vdds != 1:
        raise BenchError("header has no single .temp and .param vdd to replace")
    return text


def simulate(folder, name, text, expected):
    """Run one deck in batch on one thread; its figures by name."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    started = time.time()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=60 * RUN_MINUTES)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran over {RUN_MINUTES} min") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    print(f"{name}_wall_s = {time.time() - started:.1f}", flush=True)
    failure = FAILURE.search(output)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {done.returncode}"
        raise BenchError(f"{name}: ngspice stopped ({reason}), see {log}")
    figures = {key: float(value) for key, value in FIGURE.findall(output)}
    missing = [key for key in expected + ["deck_done"] if key not in figures]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)} in {log}")
    for key in expected:
        if not math.isfinite(figures[key]):
            raise BenchError(f"{name}: {key} is not a number")
    return figures


def core_point(folder, header_text, netlist, vdd, temp):
    """C_FB, C_SUM and A_OL at one supply and temperature."""
    tag = f"{vdd:g}v_{temp:g}c".replace(".", "p")
    header = folder / f"header_{tag}.spice"
    header.write_text(header_at(header_text, vdd, temp))
    levels = len(AOL_LEVELS) + 1
    amplifier = simulate(folder, f"amplifier_{tag}", amplifier_deck(header, netlist),
                         [f"aol_{k}" for k in range(levels)] + ["gbw_hz", "en_v_rthz"])
    capacitance = simulate(folder, f"capacitance_{tag}", capacitance_deck(header, netlist),
                           [f"cbit_{k}" for k in range(6)] + ["c_rst", "c_sum", "c_int"])
    return amplifier, capacitance


def bank(capacitance):
    """C_FB(code) from the fixed part, the bits and the open reset switch."""
    fixed = capacitance["cbit_0"] + capacitance["c_rst"]
    bits = [capacitance[f"cbit_{k + 1}"] - capacitance["cbit_0"] for k in range(5)]
    return [fixed + sum(bits[b] for b in range(5) if (code >> b) & 1) for code in range(32)]


def static_point(static):
    """The static pixel's figures, refused where the operating point is off."""
    for k, current in enumerate(PIXEL_CURRENTS):
        v_in = static[f"static_vdet_{k}"]
        if abs(v_in) > STATIC_LIMIT:
            raise BenchError(f"static pixel at {current * 1e9:g} nA: V_IN of {v_in * 1e3:.1f} mV, "
                             "the operating point is off")
    return static


def pair_areas(pixel_text):
    """Gate areas of M_N1 and M_P1 in um2, from the pixel's netlist."""
    areas = {}
    for name in ("XMN1", "XMN2", "XMP1", "XMP2"):
        match = re.search(rf"(?mi)^{name}\s.*\bw=([\d.]+)u\s+l=([\d.]+)u", pixel_text)
        if not match:
            raise BenchError(f"no w and l for {name} in cells/kaimir_pixel.sp")
        areas[name] = float(match.group(1)) * float(match.group(2))
    if areas["XMN1"] != areas["XMN2"] or areas["XMP1"] != areas["XMP2"]:
        raise BenchError("the pixel's pairs are not drawn alike")
    return areas["XMN1"], areas["XMP1"]


def measure(folder, header_path, netlist, corner, vdd, temp):
    header_text = header_path.read_text()
    points, own = [], None
    for point_vdd, point_temp in dict.fromkeys([FIT_POINT, *HOLD_POINTS, (vdd, temp)]):
        amplifier, capacitance = core_point(folder, header_text, netlist, point_vdd, point_temp)
        c_fb = bank(capacitance)
        points.append({"vdd": point_vdd, "temp": point_temp, "c_fb": c_fb,
                       "c_sum": capacitance["c_sum"],
                       "a_ol_v": list(AOL_LEVELS) + [point_vdd / 2 - 0.35],
                       "a_ol": [amplifier[f"aol_{k}"] for k in range(len(AOL_LEVELS) + 1)]})
        if (point_vdd, point_temp) == (vdd, temp):
            own = (amplifier, capacitance, c_fb)

    amplifier, capacitance, c_fb = own
    static = static_point(simulate(folder, "pixel_static", pixel_static_deck(header_path, netlist),
                                   [f"g_in_{k}" for k in range(len(PIXEL_CURRENTS))]
                                   + [f"static_vdet_{k}" for k in range(len(PIXEL_CURRENTS))]))
    held = simulate(folder, "pixel_charge", pixel_readout_deck(header_path, netlist),
                    [f"{name}_{k}" for k in range(len(PIXEL_CURRENTS))
                     for name in ("iin", "vdet", "qbus")])
    offset = simulate(folder, "core_offset", core_offset_deck(header_path, netlist), ["v_os"])

    # Charge drawn from the bus beyond what M_N2 passed in the frame
    q_sel = []
    for k in range(len(PIXEL_CURRENTS)):
        q_bus = held[f"qbus_{k}"]
        q_sel.append(q_bus - held[f"iin_{k}"] * T_INT)

    area_n, area_p = pair_areas((ROOT / "cells" / "kaimir_pixel.sp").read_text())
    parameters = {"corner": corner, "vdd": vdd, "temp": temp, "t_int": T_INT,
                  "c_int": capacitance["c_int"],
                  "c_bus": capacitance["c_sum"] - c_fb[CODE] - capacitance["c_int"],
                  "gbw": amplifier["gbw_hz"], "en_white": amplifier["en_v_rthz"],
                  "v_os": offset["v_os"],
                  "pixel_current": list(PIXEL_CURRENTS),
                  "pixel_v_det": [held[f"vdet_{k}"] for k in range(len(PIXEL_CURRENTS))],
                  "pixel_g_in": [static[f"g_in_{k}"] for k in range(len(PIXEL_CURRENTS))],
                  "pixel_q_sel": q_sel,
                  "pair_area_n": area_n, "pair_area_p": area_p,
                  "points": points}
    extra = {"static_vdet": [static[f"static_vdet_{k}"] for k in range(len(PIXEL_CURRENTS))],
             "held_eta": [held[f"iin_{k}"] / current for k, current in enumerate(PIXEL_CURRENTS)]}
    return parameters, extra


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model_bench: signoff environment missing ({error})", file=sys.stderr)
        return 1

    try:
        check_timing()
        parameters, extra = measure(folder, header, netlist, corner, vdd, temp)
        model.save(parameters, folder / "params.json")
        parameters = model.load(folder / "params.json")
        predicted = model.sample(CHECK_CURRENT, parameters)
        check = simulate(folder, "readout_30na", readout_deck(header, netlist, CHECK_CURRENT),
                         ["iin", "signal_v"])
    except (BenchError, TimingError, model.ParameterError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    simulated = check["signal_v"]
    if simulated <= 0.1:
        print(f"model_bench: the 30 nA readout gave {simulated} V", file=sys.stderr)
        return 1
    block = model.point(parameters)
    top = 20 * math.log10(block["a_ol"][-1])
    bottom = 20 * math.log10(block["a_ol"][0])
    error_signed = 100 * (predicted - simulated) / simulated

    # Model's parameters
    print(f"cfb_code16_pf = {block['c_fb'][CODE] * 1e12:.5f}")
    print(f"beta_code16 = {model.feedback_factor(CODE, block):.5f}")
    print(f"aol_top_db = {top:.2f}")
    print(f"aol_bottom_db = {bottom:.2f}")
    print(f"aol_swing_db = {min(top, bottom):.2f}")
    loss = 100 / (block["a_ol"][-1] * model.feedback_factor(CODE, block))
    print(f"gain_loss_top_pct = {loss:.4f}")
    print(f"gbw_mhz = {parameters['gbw'] / 1e6:.3f}")
    print(f"v_os_mv = {parameters['v_os'] * 1e3:.4f}")
    for k, current in enumerate(PIXEL_CURRENTS):
        na = f"{current * 1e9:g}na"
        print(f"vdet_{na}_mv = {parameters['pixel_v_det'][k] * 1e3:.4f}")
        print(f"static_vdet_{na}_mv = {extra['static_vdet'][k] * 1e3:.4f}")
        print(f"g_in_{na}_us = {parameters['pixel_g_in'][k] * 1e6:.5g}")
        print(f"q_sel_{na}_fc = {parameters['pixel_q_sel'][k] * 1e15:.4f}")

    # Model's figures
    print(f"model_eta_10na_pct = {model.efficiency_figure_pct(10e-9, 100e6, parameters):.4f}")
    print(f"model_inl_pct = {model.inl_pct([2e-9, 5e-9, 10e-9, 17e-9, 25e-9, 33e-9, 42e-9, 50e-9], parameters):.4f}")
    print(f"model_trim_code = {model.trim_code(parameters)}")
    for point_vdd, point_temp in HOLD_POINTS:
        value = model.trimmed_gain_error_pct(parameters, point_vdd, point_temp)
        print(f"model_gain_error_{round(point_vdd * 10)}_{round(point_temp)}_pct = {value:.4f}")
    print(f"model_noise_e = {model.noise_total(parameters):.0f}")

    # Agreement on the 30 nA output
    print(f"model_signal_v = {predicted:.6f}")
    print(f"transistor_signal_v = {simulated:.6f}")
    print(f"error_signed_pct = {error_signed:.4f}")
    print(f"error_pct = {abs(error_signed):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
