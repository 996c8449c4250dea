import functools
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "model"))
import fit

VIN_ENDS = {"LO": 0.65, "HI": 0.9}
CELLS = ("powergate", "ring_osc", "nonoverlap", "taper", "core", "ls_det", "outcap", "vinmon",
         "starter")
STOP = 22e-6
WAKE_TAIL = 2.5e-6
T_ENABLE = 100.5e-9
WORKERS = 2

# enable deck at 0.9 V and no load, each case named by where EN finds the
# output against the lockout
ENABLE_VDD = 0.9
ENABLE_ILOAD = 0.0
ENABLE_CASES = {"above": 1, "below": 0}
PEAK_WINDOW = 3e-6

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {kit}/osdi/psp103.osdi
osdi {kit}/osdi/psp103_nqs.osdi
osdi {kit}/osdi/r3_cmc.osdi
osdi {kit}/osdi/mosvar.osdi
"""

CAPACITOR_DECK = """xcap vout 0 outcap
icharge 0 vout 1u
.ic v(vout)=0
.control
set num_threads=1
tran 1n 1u 0 10n
meas tran v_end find v(vout) at=1u
let cout_pf = 1e12 * 1u * 1u / v_end
print cout_pf
.endc
.end
"""

# the run ends 2.5 us after PGOOD rises, where the wake-up is decided, rather
# than at the stop. the first breakpoint must be deleted or it ends the resume
WAKE_CONTROL = """.control
set num_threads=1
set xtrtol=7
save vout pgood
stop when v(pgood) > 0.6
tran 0.2n {stop} 0 0.5n
let t_end = time[length(time) - 1] + {tail}
delete all
stop when time > $&t_end
resume
wrdata circuit.txt v(vout) v(pgood)
.endc
.end
"""


class Failure(Exception):
    pass


def set_param(text, name, value, where):
    text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", text, flags=re.M)
    if count != 1:
        raise Failure(f"{where} sets no single .param {name}")
    return text


def header(settings):
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    for name, value in settings.items():
        text = set_param(text, name, value, "the header")
    return text


@functools.cache
def extracted():
    return "extracted" in Path(os.environ["SIGNOFF_NETLIST"]).read_text().split(".subckt core", 1)[0]


def flatten_probes(text):
    # the extracted core is flat, so a net x1.n below a core instance is x1_n
    cores = re.findall(r"^(x\w+)\s.*\score\s*$", text, re.M | re.I)
    for core in cores:
        text = re.sub(rf"\b{core}\.(\w+)\.(\w+)", rf"{core}.\1_\2", text)
    return text


def body(deck):
    # cells come from the sign-off netlist, levels above them are read in
    lines = []
    for line in deck.splitlines()[1:]:
        found = re.match(r"\.include\s+ip/(\w+)\.spice\s*$", line)
        if found and found.group(1) in CELLS:
            continue
        if found:
            lines.extend(Path(ROOT / "ip" / f"{found.group(1)}.spice").read_text().splitlines())
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    text = "\n".join(lines) + "\n"
    return flatten_probes(text) if extracted() else text


def simulate(name, settings, text, title):
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text(SPICEINIT.format(kit=kit))
    deck = f"{title}\n{header(settings)}.include {os.environ['SIGNOFF_NETLIST']}\n{text}"
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text()
    if done.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|timestep too small",
                                         output, re.M | re.I):
        raise Failure(f"ngspice failed in {folder}")
    figures = {key: float(value) for key, value in
               re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", output, re.M)}
    return folder, figures


def need(figures, name, where):
    if name not in figures:
        raise Failure(f"{where} printed no {name}")
    return figures[name]


def bench(name):
    return (ROOT / "benches" / f"{name}.spice").read_text()


def wake_run(vdd):
    # the wakeup bench's circuit with a control block that writes the record
    circuit = body(bench("wakeup").split(".control")[0])
    control = WAKE_CONTROL.format(stop=STOP, tail=f"{WAKE_TAIL:g}")
    return {"vdd": vdd}, circuit + control, "model transistor wake-up"


def block_runs(vdd):
    # longest first, as the pool starts them in this order
    runs = {}
    pump = set_param(body(bench("pump")), "fromempty", 0, "the pump deck")
    for end, vin in VIN_ENDS.items():
        runs[f"pump_{end}"] = ({"vdd": vin}, pump, "model pump")
    enable = body(bench("enable"))
    for case, charged in ENABLE_CASES.items():
        runs[f"enable_{case}"] = ({"vdd": ENABLE_VDD, "iload": ENABLE_ILOAD},
                                  set_param(enable, "charged", charged, "the enable deck"),
                                  "model enable")
    for end, vin in VIN_ENDS.items():
        runs[f"ring_{end}"] = ({"vdd": vin}, body(bench("ring")), "model ring")
    runs["detector"] = ({"vdd": vdd}, body(bench("detector")), "model detector")
    runs["detector_start"] = ({"vdd": vdd}, body(bench("detector_start")), "model detector start")
    runs["capacitor"] = ({"vdd": vdd}, CAPACITOR_DECK, "model output capacitor")
    return runs


def parameters(results):
    values = {}
    fits = {}

    # the detector runs from the output, so one run serves both input ends
    detector = results["detector"]
    shared = {"IQ": need(detector, "iout_ua", "detector") * 1e-6,
              "V_TRIP": need(detector, "trip_up_v", "detector"),
              "V_HYST": need(detector, "hysteresis_mv", "detector") * 1e-3,
              "DELAY_RISE": need(detector, "delay_ns", "detector") * 1e-9,
              "DELAY_FALL": need(detector, "delay_down_ns", "detector") * 1e-9,
              "T_START": need(results["detector_start"], "det_start_ns", "detector start") * 1e-9,
              "T_HOLD": need(results["detector_start"], "stop_hold_ns", "detector start") * 1e-9}

    for end in VIN_ENDS:
        ring = results[f"ring_{end}"]
        pump = results[f"pump_{end}"]
        held = {0.5: need(pump, "iout_050_ua", "pump") * 1e-6,
                0.8: need(pump, "iout_080_ua", "pump") * 1e-6,
                0.99: need(pump, "iout_099_ua", "pump") * 1e-6}
        knee = fit.pump_fit(held, need(pump, "voc_v", "pump"), (0.99, held[0.99]))
        fits[end] = (knee, held[0.8])
        values[f"F_OSC_{end}"] = need(ring, "f_mhz", "ring") * 1e6
        values[f"ISAT_{end}"] = knee.isat
        values[f"VOC_{end}"] = knee.voc
        values[f"ROUT_{end}"] = knee.rout
        values[f"T_SOFT_{end}"] = need(pump, "soft_start_ns", "pump") * 1e-9
        values.update({f"{name}_{end}": value for name, value in shared.items()})
    values["V_LOCKOUT"] = need(detector, "lockout_v", "detector")
    values["C_OUT"] = need(results["capacitor"], "cout_pf", "capacitor") * 1e-12
    return values, fits


def enable_rise(charged):
    # t_high of the enable deck
    return 0.1e-6 + 3.9e-6 * charged


def model_folder(values):
    folder = Path(os.environ["SIGNOFF_DIR"]) / "model"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "hoswake_params.svh").write_text(fit.params_include(values))
    return folder


def run_model(folder, testbench, name, *plusargs):
    sources = [ROOT / "model/hoswake.sv", ROOT / "model/hoswake_harness.sv",
               ROOT / f"model/{testbench}.sv", ROOT / "rtl/pgood_ctrl.sv"]
    image = folder / f"{testbench}.vvp"
    if not image.exists():
        compile_ = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-o", str(image),
                                   *map(str, sources)], capture_output=True, text=True)
        (folder / f"{testbench}.log").write_text(compile_.stdout + compile_.stderr)
        if compile_.returncode != 0:
            raise Failure(f"iverilog failed, see {folder / f'{testbench}.log'}")
    record = folder / f"{name}.txt"
    run = subprocess.run(["vvp", "-n", str(image), *plusargs, f"+out={record}"],
                         capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise Failure(f"the model run failed, see {folder / f'{name}.log'}")
    return fit.read_wake(record)


def circuit_record(folder):
    rows = []
    for number, line in enumerate((folder / "circuit.txt").read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 4:
            raise Failure(f"circuit.txt:{number}: {len(fields)} fields, expected 4")
        rows.append((float(fields[0]), float(fields[1]), float(fields[3])))
    if len(rows) < 2:
        raise Failure("circuit.txt holds fewer than two samples")
    return [list(column) for column in zip(*rows)]


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip())
    if not found:
        raise Failure(f"not a number: {text!r}")
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    iload = spice_number(os.environ.get("SIGNOFF_ILOAD", "5u"))

    # block benches and the transistor wake-up at this corner
    jobs = {"wakeup": wake_run(vdd), **block_runs(vdd)}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(simulate, name, *job) for name, job in jobs.items()}
        done = {name: future.result() for name, future in futures.items()}
    results = {name: figures for name, (folder, figures) in done.items()}

    # model parameters and its pump against the circuit at 0.8 V
    values, fits = parameters(results)
    for name in fit.PARAMETERS:
        print(f"{name.lower()} = {values[name]:.6g}")
    errors = []
    for end, (knee, circuit) in fits.items():
        model = fit.pump_current(0.8, knee)
        errors.append(fit.error_pct(model, circuit))
        print(f"iout_080_circuit_{end.lower()}_ua = {1e6 * circuit:.4g}")
        print(f"iout_080_model_{end.lower()}_ua = {1e6 * model:.4g}")
    print(f"pump_error_pct = {fit.worst(errors):.4g}")

    # both wake-ups by one definition
    folder = model_folder(values)
    circuit = fit.wake_time(*circuit_record(done["wakeup"][0]), T_ENABLE)
    model = fit.wake_time(*run_model(folder, "wakeup_tb", "wake", f"+vin={vdd}", f"+iload={iload}",
                                     f"+stop={STOP}"), T_ENABLE)
    if circuit is None or model is None:
        raise Failure(f"a wake-up did not settle by {STOP * 1e6:g} us: "
                      f"circuit {circuit}, model {model}")
    print(f"t_wake_us = {1e6 * circuit:.4g}")
    print(f"model_t_wake_us = {1e6 * model:.4g}")
    print(f"wakeup_error_pct = {fit.error_pct(model, circuit):.4g}")

    # peak after EN on a charged output, over the deck's window
    differences = []
    for case, charged in ENABLE_CASES.items():
        circuit = need(results[f"enable_{case}"], "vout_peak_enable_v", "enable")
        t, vout, _ = run_model(folder, "enable_tb", f"enable_{case}", f"+charged={charged}",
                               f"+vin={ENABLE_VDD}", f"+iload={ENABLE_ILOAD}")
        model = fit.peak(t, vout, enable_rise(charged), enable_rise(charged) + PEAK_WINDOW)
        differences.append(1e3 * abs(model - circuit))
        print(f"peak_enable_circuit_{case}_v = {circuit:.5g}")
        print(f"peak_enable_model_{case}_v = {model:.5g}")
    print(f"peak_error_mv = {fit.worst(differences):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (Failure, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
