# Sizing tables

The tables in `tables/` come from ngspice sweeps of the SKY130 kit devices with the combined model library. Each is a CSV file whose first line names the corner and the set-up. The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C). The supply only matters for the two delay tables, since the device sweeps fix their own voltages.

| file | contents |
|---|---|
| `gmid_nfet_01v8_<corner>.csv`, `gmid_pfet_01v8_<corner>.csv` | W = 5 um at L = 0.15, 0.3 and 1.0 um, \|VDS\| = 0.9 V, VSB = 0, VGS from 0 to 1.8 V in 10 mV steps: drain current per um of width, gm/ID, gds/ID and gate capacitance per um |
| `body_pfet_01v8_<corner>.csv` | pfet_01v8 W = 5 um, L = 0.3 um, \|VDS\| = 0.9 V, \|VGS\| from 0.5 to 1.2 V, with the well 0 to 0.4 V below the source: drain current and its ratio to the zero-bias current |
| `inverter_delay_<corner>.csv` | inverter of nfet 1/0.15 and pfet 2/0.15 driving 1, 2, 4 and 8 copies of itself: 50% delay and 20-80% slew of the rising and falling output |
| `starved_inverter_tt.csv` | the same inverter with a starving pfet 4/0.3 (gate VBP) and nfet 2/0.3 (gate VBN) into 30 fF, for VBP from VDD - 0.5 to VDD - 1.2 V |

PMOS values are magnitudes, so `vgs` in a pfet table is VSG and the current is positive. gm comes from the numerical derivative of the drain current and gds from a 10 mV step of VDS either side of 0.9 V. The gate capacitance is the intrinsic cgg reported by BSIM4 plus its three overlap terms, taken at the bias point.

In the fan-out table the inverter under test is driven by a copy that carries the same fan-out, so its input edge looks like its output edge. The rise delay is the output rising edge. In the starved table VBN is not VDD - VBP. It is chosen so that the starving NMOS carries the same DC current as the starving PMOS (`i_starve_ua`, both at 0.9 V drain-source), because the pfet at L = 0.3 um has a threshold near 0.94 V at tt, far above the nfet's. The slow end of that table is deep in subthreshold and is given for completeness.

## Regenerating

```
python3 sizing/device_tables.py
```

The script needs ngspice and numpy, writes its decks to a temporary folder (kept with `--keep`) and runs at most two ngspice jobs at once (`--jobs`), one thread each. A full run takes about 30 s on this machine.

## Free line over temperature and supply

`free_line.py` runs the drawn line (build/extracted/delay_line.spice, from `make extracted`) free at one band and VCTRL with bias_vtmon, well_servo and line_bias as schematics, one short ngspice run for each corner, temperature and supply. It prints the frequency and the bias nets, the spread over temperature at each supply and the slope over the supply ends at each temperature. A run of all 27 cases takes about a minute on one core, so a change to the line bias can be judged before the benches. `--line-bias` takes another netlist in place of spice/line_bias.spice.

```
python3 sizing/free_line.py --band 8 --vctrl 0.9
python3 sizing/free_line.py --corners ss --temps 125 --vdds 1.66,1.71,1.76 --band 15 --vctrl 0.8
```
