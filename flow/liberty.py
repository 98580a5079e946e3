#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
MODELS = PDK_ROOT / "sky130A/libs.tech/combined"

# CORNERS
# The kit's Liberty has no 1.62 V or 1.98 V view. Each corner takes the kit file nearest the
# sign-off corner in supply and temperature, and the view states that file's conditions, since
# its timing is that file's.
CORNERS = {
    "tt": {"kit": "tt_025C_1v80", "process": "tt", "rescap": "typical", "vdd": 1.80, "temp": 25,
           "signoff": "tt, 1.8 V, 27 C"},
    "slow": {"kit": "ss_n40C_1v60", "process": "ss", "rescap": "high", "vdd": 1.60, "temp": -40,
             "signoff": "ss, 1.62 V, -40 C"},
    "fast": {"kit": "ff_100C_1v95", "process": "ff", "rescap": "low", "vdd": 1.95, "temp": 100,
             "signoff": "ff, 1.98 V, 85 C"},
}

CLOCK_TRANSITIONS = [0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.5]  # ns
LOAD_POINTS = 8

ANALOG_INPUTS = {"INP", "INN", "IREF"}
ANALOG_OUTPUTS = {"OUTP", "OUTN"}
DIGITAL_INPUTS = ["CLK", "EN", "RST_N"]
TRIM_PINS = ["TRIM0", "TRIM1", "TRIM2"]


def fail(message):
    sys.exit(f"liberty: {message}")


# LEF

def read_lef(path):
    text = Path(path).read_text()
    macro = re.search(r"^MACRO (\S+)(.*?)^END \1", text, re.S | re.M)
    if not macro:
        fail(f"no MACRO in {path}")
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", macro.group(2))
    if not size:
        fail(f"no SIZE in {path}")
    pins = {}
    for name, body in re.findall(r"^\s*PIN (\S+)(.*?)^\s*END \1", macro.group(2), re.S | re.M):
        direction = re.search(r"DIRECTION (\w+)", body)
        use = re.search(r"USE (\w+)", body)
        if not direction or not use:
            fail(f"pin {name} of {path} has no DIRECTION or USE")
        pins[name] = (direction.group(1).lower(), use.group(1).lower())
    return macro.group(1), float(size.group(1)), float(size.group(2)), pins


# EXTRACTED WIRING

def extracted_wiring(path, nets):
    """Capacitance on each net of the extracted macro, in pF, with every coupling to ground."""
    total = dict.fromkeys(nets, 0.0)
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 4 or not fields[0].upper().startswith("C"):
            continue
        value = float(fields[3])
        for net in set(fields[1:3]) & set(nets):
            total[net] += value * 1e12
    for net, value in total.items():
        if value <= 0:
            fail(f"no extracted capacitance on {net} in {path}")
    return total


# KIT LIBERTY

def kit_max_capacitance(lib_path, cell, pin):
    text = Path(lib_path).read_text()
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        fail(f"no cell {cell} in {lib_path}")
    pin_start = text.find(f'pin ("{pin}")', start)
    found = re.compile(r"max_capacitance : ([\d.]+)").search(text, pin_start)
    if pin_start < 0 or not found:
        fail(f"no max_capacitance on {cell}/{pin} in {lib_path}")
    return float(found.group(1))


# OPENSTA ON THE ROUTED SEQUENCER

STA_SCRIPT = """\
read_liberty {lib}
read_verilog {results}/6_final.v
link_design sequencer
read_spef {results}/6_final.spef
create_clock -name clk -period 62.5 [get_ports clk]
set_propagated_clock [all_clocks]
set_output_delay 0 -clock clk [get_ports ready]

foreach net {{clk en rst_n ready}} {{
  puts "NET $net"
  report_net -digits 6 $net
}}

foreach transition {{{transitions}}} {{
  foreach load {{{loads}}} {{
    set_input_transition $transition [get_ports clk]
    set_load [expr {{$load + {extra_load}}}] [get_ports ready]
    puts "POINT $transition $load"
    report_checks -rise_to [get_ports ready] -path_delay max -fields {{slew}} -digits 6
  }}
}}
"""


def run_sta(corner, results, loads, extra_load, work):
    lib = KIT_LIB / f"sky130_fd_sc_hd__{CORNERS[corner]['kit']}.lib"
    script = Path(work) / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        lib=lib, results=results, extra_load=f"{extra_load:.6f}",
        transitions=" ".join(f"{value:g}" for value in CLOCK_TRANSITIONS),
        loads=" ".join(f"{value:.6f}" for value in loads)))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    (Path(work) / f"sta_{corner}.log").write_text(log)
    if run.returncode != 0 or re.search(r"^(Error|Warning)", log, re.M):
        fail(f"OpenSTA at {corner} failed or warned, see {work}/sta_{corner}.log")
    return log


def parse_nets(log):
    nets = {}
    for name, body in re.findall(r"^NET (\S+)\n(.*?)(?=^NET |^POINT |\Z)", log, re.S | re.M):
        pin = re.search(r"Pin capacitance: ([\d.]+)(?:-([\d.]+))?", body)
        wire = re.search(r"Wire capacitance: ([\d.]+)", body)
        if not pin or not wire:
            fail(f"no capacitance for net {name} in the OpenSTA log")
        loads = re.findall(r"^ (\S+) input \((\S+)\)", body, re.M)
        driver = re.search(r"^ (\S+) output \((\S+)\)", body, re.M)
        nets[name] = {
            "pin": float(pin.group(2) or pin.group(1)),
            "wire": float(wire.group(1)),
            "loads": loads,
            "driver": driver.groups() if driver else None,
        }
    return nets


def parse_points(log):
    points = {}
    for transition, load, body in re.findall(r"^POINT (\S+) (\S+)\n(.*?)(?=^POINT |\Z)", log, re.S | re.M):
        end = re.search(r"^\s+([\d.]+)\s+([\d.]+)\s+([\d.]+) \^ ready \(out\)", body, re.M)
        if not end or "slack" not in body:
            fail(f"no rising CLK to READY path at {transition} ns and {load} pF")
        points[(float(transition), float(load))] = (float(end.group(3)), float(end.group(1)))
    return points


# TRIM CAPACITANCE IN NGSPICE
# Charge over swing on each TRIM pin of the extracted macro with EN low, the state in which the
# trim code is set. Each pin steps up and down in turn with the others low.

TRIM_DECK = """\
* TRIM pin capacitance of the extracted macro
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {models}/continuous/parameters_fet_{process}.spice
.include {models}/continuous/parameters_res_{rescap_short}.spice
.include {models}/continuous/parameters_cap_{rescap_short}.spice
.include {models}/continuous/models_global.spice
.include {models}/continuous/models_fet.spice
.include {models}/continuous/models_bjt.spice
.include {models}/continuous/models_diodes.spice
.include {models}/continuous/models_resistors.spice
.include {models}/continuous/models_capacitors.spice
.include {models}/corners/{process}.spice
.include {models}/corners/{process}/specialized_cells.spice
.include {models}/rescap/{rescap_file}.spice
.include {models}/rescap/{rescap_file}__lin.spice
.temp {temp}
.param vdd={vdd}
.include {extracted}

VDD vdd 0 {{vdd}}
IREF 0 iref 10u
RREF iref 0 10meg
RINP inp 0 1meg
RINN inn 0 1meg
VT0 t0 0 pwl(0 0 20n 0 21n {{vdd}} 60n {{vdd}} 61n 0)
VT1 t1 0 pwl(0 0 100n 0 101n {{vdd}} 140n {{vdd}} 141n 0)
VT2 t2 0 pwl(0 0 180n 0 181n {{vdd}} 220n {{vdd}} 221n 0)
VEN en 0 0
VCLK clk 0 0
VRST rst_n 0 0
XMACRO vdd 0 inp inn outp outn iref t0 t1 t2 en clk rst_n ready siklo_macro
CREADY ready 0 5f

.control
set num_threads=1
save i(VT0) i(VT1) i(VT2)
tran 0.05n 240n
meas tran q0_rise integ i(VT0) from=15n to=50n
meas tran q0_fall integ i(VT0) from=55n to=90n
meas tran q1_rise integ i(VT1) from=95n to=130n
meas tran q1_fall integ i(VT1) from=135n to=170n
meas tran q2_rise integ i(VT2) from=175n to=210n
meas tran q2_fall integ i(VT2) from=215n to=235n
.endc
.end
"""


def trim_capacitance(corner, extracted, work):
    conditions = CORNERS[corner]
    rescap = conditions["rescap"]
    work = Path(work) / corner
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"trim_{corner}.sp"
    deck.write_text(TRIM_DECK.format(
        models=MODELS, process=conditions["process"], temp=conditions["temp"],
        vdd=conditions["vdd"], extracted=Path(extracted).resolve(),
        rescap_short="nom" if rescap == "typical" else rescap,
        rescap_file=f"res_{rescap}__cap_{rescap}"))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True,
                         timeout=1800)
    log = run.stdout + run.stderr
    (Path(work) / f"trim_{corner}.log").write_text(log)
    charges = dict(re.findall(r"^(q\d_\w+)\s*=\s*(\S+)", log, re.M))
    if run.returncode != 0 or len(charges) != 6 or re.search(r"^Error|failed", log, re.M | re.I):
        fail(f"TRIM capacitance at {corner} failed, see {work}/trim_{corner}.log")

    # The source's current flows into its + node, so the charge into the pin is its negative.
    capacitance = {}
    for bit, pin in enumerate(TRIM_PINS):
        rise = -float(charges[f"q{bit}_rise"])
        fall = float(charges[f"q{bit}_fall"])
        if rise <= 0 or fall <= 0:
            fail(f"{pin} at {corner} took no charge")
        capacitance[pin] = max(rise, fall) / conditions["vdd"] * 1e12
    return capacitance


# LIBERTY WRITER

def values_table(rows):
    lines = ", \\\n".join(f'            "{", ".join(f"{value:.6f}" for value in row)}"' for row in rows)
    return f"values ( \\\n{lines});"


def index_line(name, values):
    return f'{name} ("{", ".join(f"{value:.6f}" for value in values)}");'


def write_liberty(path, corner, cell, width, height, pins, capacitance, sources, loads, points,
                  max_load):
    conditions = CORNERS[corner]
    kit = conditions["kit"]
    delays = [[points[(t, l)][0] for l in loads] for t in CLOCK_TRANSITIONS]
    transitions = [[points[(t, l)][1] for l in loads] for t in CLOCK_TRANSITIONS]
    text = []
    add = text.append

    add("/*")
    add(f" * {cell} at {corner}. Generated by flow/liberty.py: do not edit, run make.")
    add(f" * Timing from the routed sequencer (the flow's 6_final.v and 6_final.spef) in OpenSTA")
    add(f" * with the kit's sky130_fd_sc_hd__{kit}.lib, the kit file nearest the")
    add(f" * sign-off corner {conditions['signoff']}. The conditions below are that file's.")
    add(" * Input capacitance:")
    for pin in DIGITAL_INPUTS + TRIM_PINS:
        add(f" *   {pin}: {capacitance[pin]:.5f} pF, {sources[pin]}")
    add(" * EN and RST_N are asynchronous: the sequencer takes them through its reset synchroniser,")
    add(" * so they have no arc and no setup or hold, and an SoC sets false paths from them.")
    add(" * TRIM is static while EN is high, so it has no arc either. READY rises on a CLK edge")
    add(" * and falls only through EN or RST_N, so CLK to READY has rise tables alone.")
    add(" */")
    add(f"library ({cell}_{corner}) {{")
    add("    delay_model : table_lookup;")
    add('    time_unit : "1ns";')
    add('    voltage_unit : "1V";')
    add('    current_unit : "1mA";')
    add('    pulling_resistance_unit : "1kohm";')
    add('    leakage_power_unit : "1nW";')
    add("    capacitive_load_unit (1, pf);")
    for edge in ("rise", "fall"):
        add(f"    input_threshold_pct_{edge} : 50;")
        add(f"    output_threshold_pct_{edge} : 50;")
        add(f"    slew_lower_threshold_pct_{edge} : 20;")
        add(f"    slew_upper_threshold_pct_{edge} : 80;")
    add("    slew_derate_from_library : 1;")
    add("    nom_process : 1;")
    add(f"    nom_voltage : {conditions['vdd']:.2f};")
    add(f"    nom_temperature : {conditions['temp']};")
    add(f"    operating_conditions ({kit}) {{")
    add("        process : 1;")
    add(f"        voltage : {conditions['vdd']:.2f};")
    add(f"        temperature : {conditions['temp']};")
    add("    }")
    add(f"    default_operating_conditions : {kit};")
    add(f"    voltage_map (VDD, {conditions['vdd']:.2f});")
    add("    voltage_map (VSS, 0);")
    add("    lu_table_template (clock_transition_by_load) {")
    add("        variable_1 : input_net_transition;")
    add("        variable_2 : total_output_net_capacitance;")
    add(f"        {index_line('index_1', CLOCK_TRANSITIONS)}")
    add(f"        {index_line('index_2', loads)}")
    add("    }")
    add(f"    cell ({cell}) {{")
    add(f"        area : {width * height:.3f};")
    add("        is_macro_cell : true;")
    add("        dont_touch : true;")
    add("        dont_use : true;")
    add("        pg_pin (VDD) {")
    add("            voltage_name : VDD;")
    add("            pg_type : primary_power;")
    add("        }")
    add("        pg_pin (VSS) {")
    add("            voltage_name : VSS;")
    add("            pg_type : primary_ground;")
    add("        }")
    for pin, (direction, use) in pins.items():
        if use in ("power", "ground"):
            continue
        add(f"        pin ({pin}) {{")
        add(f"            direction : {direction};")
        add("            related_power_pin : VDD;")
        add("            related_ground_pin : VSS;")
        if pin in capacitance:
            add(f"            capacitance : {capacitance[pin]:.6f};")
        if pin == "CLK":
            add("            clock : true;")
        if pin == "READY":
            add(f"            max_capacitance : {max_load:.6f};")
            add("            timing () {")
            add('                related_pin : "CLK";')
            add("                timing_type : rising_edge;")
            add("                timing_sense : non_unate;")
            add("                cell_rise (clock_transition_by_load) {")
            add(f"                    {values_table(delays)}")
            add("                }")
            add("                rise_transition (clock_transition_by_load) {")
            add(f"                    {values_table(transitions)}")
            add("                }")
            add("            }")
        add("        }")
    add("    }")
    add("}")
    Path(path).write_text("\n".join(text) + "\n")


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lef", required=True)
    parser.add_argument("--results", required=True, help="the flow's results folder")
    parser.add_argument("--extracted", required=True, help="the macro extracted by signoff extract")
    parser.add_argument("--out", required=True, help="folder for CELL_CORNER.lib")
    parser.add_argument("--work", required=True)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args()

    cell, width, height, pins = read_lef(args.lef)
    expected = {"VDD", "VSS", "CLK", "EN", "RST_N", "READY"} | ANALOG_INPUTS | ANALOG_OUTPUTS | set(TRIM_PINS)
    if set(pins) != expected:
        fail(f"the LEF's pins {sorted(pins)} are not the macro's {sorted(expected)}")
    for pin in ANALOG_INPUTS | set(DIGITAL_INPUTS) | set(TRIM_PINS):
        if pins[pin][0] != "input":
            fail(f"{pin} is no input in the LEF")
    for pin in ANALOG_OUTPUTS | {"READY"}:
        if pins[pin][0] != "output":
            fail(f"{pin} is no output in the LEF")

    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    wiring = extracted_wiring(args.extracted, DIGITAL_INPUTS + TRIM_PINS + ["READY"])

    # The TRIM runs take about a minute of ngspice each, so the corners run side by side.
    with ThreadPoolExecutor(max_workers=len(args.corners)) as pool:
        trims = dict(zip(args.corners, pool.map(lambda corner: trim_capacitance(corner, args.extracted, work),
                                                args.corners)))

    for corner in args.corners:
        lib = KIT_LIB / f"sky130_fd_sc_hd__{CORNERS[corner]['kit']}.lib"

        # Nets and the driver of READY, from a first session at one point
        nets = parse_nets(run_sta(corner, args.results, [0.001], 0.0, work))

        # The met2 from the sequencer's pins to the macro's is in the extraction alone.
        extra_load = max(0.0, wiring["READY"] - nets["ready"]["wire"])
        driver_cell = nets["ready"]["driver"][1]
        max_load = kit_max_capacitance(lib, driver_cell, "X") - nets["ready"]["wire"] - extra_load
        loads = [round(0.0005 * (max_load / 0.0005) ** (k / (LOAD_POINTS - 1)), 6) for k in range(LOAD_POINTS)]
        points = parse_points(run_sta(corner, args.results, loads, extra_load, work))

        capacitance, sources = {}, {}
        for pin in DIGITAL_INPUTS:
            net = nets[pin.lower()]
            capacitance[pin] = net["pin"] + wiring[pin]
            cells = " and ".join(f"{load_cell.removeprefix('sky130_fd_sc_hd__')} {load_pin.split('/')[-1]}"
                                 for load_pin, load_cell in net["loads"])
            sources[pin] = (f"kit pin capacitance of {cells} ({net['pin']:.5f} pF) and the wiring of "
                            f"the extracted macro ({wiring[pin]:.5f} pF)")
        for pin in TRIM_PINS:
            capacitance[pin] = trims[corner][pin]
            sources[pin] = "charge over swing in ngspice on the extracted macro with EN low"

        path = Path(args.out) / f"{cell}_{corner}.lib"
        write_liberty(path, corner, cell, width, height, pins, capacitance, sources, loads, points,
                      max_load)
        nominal = points[(0.1, min(loads, key=lambda load: abs(load - 0.005)))]
        print(f"{path}: CLK to READY {nominal[0]:.4f} ns, READY transition {nominal[1]:.4f} ns "
              f"at 0.1 ns and about 5 fF; " +
              ", ".join(f"{pin} {capacitance[pin] * 1000:.2f} fF" for pin in DIGITAL_INPUTS + TRIM_PINS))


if __name__ == "__main__":
    main()
