"""Free-running drawn line at a fixed band and VCTRL with its real bias blocks, over temperature and supply."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import harness  # noqa: E402
from model import measure  # noqa: E402

SETTLE = 12e-9
STOP = 30e-9
STEP = 25e-12


def deck(corner, temp, vdd, band, vctrl, line_bias, name):
    process, _, _, passives = harness.CORNERS[corner]
    blocks = [ROOT / "spice/bias_vtmon.spice", ROOT / "spice/well_servo.spice", Path(line_bias),
              ROOT / "build/extracted/delay_line.spice"]
    band_drivers = "".join(f"vband{bit}_in band{bit}_in 0 {'0' if band >> bit & 1 else '{vdd}'}\n"
                           f"xband{bit} band{bit}_in band{bit} vdd 0 bench_level\n" for bit in range(4))
    return f"""* free line at band {band}, VCTRL {vctrl} V, {corner}, {temp} C, {vdd} V
{harness.kit_section(process, passives)}
.temp {temp}
.param vdd={vdd}
{"".join(block.read_text() for block in blocks)}
.include {ROOT}/benches/common/drivers.spice

vdd vdd 0 {{vdd}}
vpd_in pd_in 0 {{vdd}}
xpd pd_in pd vdd 0 bench_level
xref_gen vdd 0 pd iref_servo iref_pump iref_line vbp iref_th bias_vtmon
xservo vdd 0 pd iref_servo vbp vnw well_servo
xbias vdd 0 vbp vbn_fix iref_line iref_th line_bias
xpump_diode iref_pump iref_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
cwell vnw 0 2p

* VCTRL held behind a kit resistor, SEL low and REF high, so the ring runs free
vctrl_in vctrl_in 0 {vctrl}
xr_vctrl vctrl_in vctrl 0 sky130_fd_pr__res_high_po w=1.41 l=5
vsel_in sel_in 0 {{vdd}}
xsel sel_in sel vdd 0 bench_level
xselb sel selb vdd 0 bench_level
vref_in ref_in 0 {{vdd}}
xref ref_in ref vdd 0 bench_level
{band_drivers}
xline vdd 0 vnw ref sel selb vbp vbn_fix vctrl band3 band2 band1 band0 a fb delay_line
cl_fb fb 0 14f
cl_a a 0 2f

.ic v(a)=0 v(vctrl)={vctrl}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran {STEP} {STOP} 0 {STEP}
wrdata {name}.txt v(fb) v(vbp) v(vbn_fix) v(vnw)
.endc
.end
"""


def run(folder, corner, temp, vdd, band, vctrl, line_bias):
    name = f"{corner}_{temp}_{vdd}_b{band}_v{vctrl}"
    (folder / f"{name}.cir").write_text(deck(corner, temp, vdd, band, vctrl, line_bias, name))
    done = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or harness.TROUBLE.search(done.stdout + done.stderr):
        raise harness.BenchError(f"{name}: ngspice failed, see {folder / name}.log")

    data = measure.read_wrdata(folder / f"{name}.txt")
    edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    edges = edges[edges > SETTLE]
    if len(edges) < 3:
        raise harness.BenchError(f"{name}: {len(edges)} FB edges after {SETTLE * 1e9:g} ns; the line does not run")
    window = (data["time"] >= edges[0]) & (data["time"] <= edges[-1])
    return {"corner": corner, "temp": temp, "vdd": vdd,
            "mhz": (len(edges) - 1) / (edges[-1] - edges[0]) / 1e6,
            "vbn_fix": float(np.mean(data["v(vbn_fix)"][window])),
            "vsg": vdd - float(np.mean(data["v(vbp)"][window])),
            "vdd_minus_vnw": vdd - float(np.mean(data["v(vnw)"][window]))}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--temps", default="-40,27,125")
    parser.add_argument("--vdds", default="1.71,1.8,1.89")
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--vctrl", type=float, default=0.9)
    parser.add_argument("--line-bias", default=str(ROOT / "spice/line_bias.spice"),
                        help="line_bias netlist to try in place of the project's")
    parser.add_argument("--folder", default=str(ROOT / "build/free_line"))
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    options = parser.parse_args()

    folder = Path(options.folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(harness.SPICE_INIT)
    cases = [(corner, float(temp), float(vdd)) for corner in options.corners.split(",")
             for temp in options.temps.split(",") for vdd in options.vdds.split(",")]
    with ThreadPoolExecutor(options.jobs) as pool:
        found = list(pool.map(lambda case: run(folder, *case, options.band, options.vctrl, options.line_bias),
                              cases))

    print(f"band {options.band}, VCTRL {options.vctrl} V")
    print("corner  temp  vdd    MHz      VBN_FIX  VSG     VDD-VNW")
    for row in found:
        print(f"{row['corner']:6}  {row['temp']:4.0f}  {row['vdd']:.2f}  {row['mhz']:7.2f}  "
              f"{row['vbn_fix']:.4f}   {row['vsg']:.4f}  {row['vdd_minus_vnw']:.4f}")

    # Temperature span at each supply, and the supply slope over the two supply ends at each temperature
    by_case = {(row["corner"], row["temp"], row["vdd"]): row["mhz"] for row in found}
    vdds = sorted({row["vdd"] for row in found})
    temps = sorted({row["temp"] for row in found})
    for corner in dict.fromkeys(row["corner"] for row in found):
        for vdd in vdds:
            values = [by_case[(corner, temp, vdd)] for temp in temps]
            print(f"{corner} at {vdd:.2f} V: {100 * (max(values) - min(values)) / min(values):.2f} % "
                  f"over {temps[0]:g} to {temps[-1]:g} C")
        if len(vdds) >= 2:
            for temp in temps:
                low, high = by_case[(corner, temp, vdds[0])], by_case[(corner, temp, vdds[-1])]
                slope = measure.supply_slope_pct(low, high, (low + high) / 2, vdds[-1] - vdds[0])
                print(f"{corner} at {temp:g} C: {slope:.2f} % per 100 mV")


if __name__ == "__main__":
    main()
