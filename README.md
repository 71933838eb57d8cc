# SapTrimLowpass

SapTrimLowpass is an anti-alias lowpass macro for a SKY130 microcontroller. It is a fourth-order Butterworth gm-C
filter with a 5.00 MHz cutoff that sits ahead of the on-chip ADC, with five cutoff trim pins, three compensation
trim pins and the tester procedure that sets them.

The filter is a signal-flow-graph cascade of two current-mode biquads (Q = 0.5412 and 1.3066). Every integrator is
a degenerated NMOS transconductor whose PMOS current copies charge a grounded capacitor array. Each capacitor branch
sits on a triode nfet_01v8 that is both its trim switch and a series resistor, so every branch adds a zero at
1/(Rd C). A replica loop sets the gates of the enabled switches so that Rd C cancels the excess phase of the current
copies. Cutoff and compensation are trimmed separately. A passive pole near 20 MHz ahead of the loops
(sapt_input_rc) adds the attenuation at 20 MHz that the compensation zeros take away.

Biquad A with its CMFBs, capacitor arrays and switches is drawn by script (layout/), and every drawn cell runs from
its extraction in the locked rows.

```
                   biquad A                                  biquad B
 inp ──►[RC]──►[Gin]──► n1 ◄──[A1 -1.85]      n3 ◄──[B1 -0.77]
 inn  sapt_input_rc │   │  ──►[A1]──► n2       │  ──►[B1]──► n4 ──► outp, outn (ADC)
                    │   ◄──[A2 -1]── n2 ──►[A2]──► n3 ◄──[B2 -1]── n4
                    │
 each node pair: CMFB (sapt_cmfb) + two 5-bit arrays (sapt_cap_array, _damped on n1 and n3, _n4 on n4)
 iref ──► sapt_bias ──► 5 uA to every transconductor, CMFB and the compensation bias
 sapt_vcm_ref (0.9 V) ──► CMFBs       comp0..2 ──► sapt_comp_bias ──► Vp ──► sapt_switch_driver x5 ◄── cut0..4
```

## Results

The locked rows are judged by `signoff run signoff/saptrimlowpass.toml` at the corners tt (1.80 V, 27 C),
slow_cold (ss, 1.62 V, -40 C, high R and C) and fast_hot (ff, 1.98 V, 85 C, low R and C). Rows with a temperature,
supply or input common mode run at every combination of those at each corner. In CI every cell runs from its
schematic, with the extracted wiring between biquad A's cells (the pending list says why). The column "Schematic"
comes from the clean-clone run of `.ci/run` at commit aee5e42 (its table is build/signoff/saptrimlowpass/spec/table.md),
which ended SIGNOFF OPEN for this configuration.
The column "Extracted" comes from `make signoff-extracted` at commit 57a907b: `tools/extracted_run.py` copies the
project to build/extracted_run, where the ten drawn cells run from their extraction (capacitance only) and the
bias, reference, compensation bias, switch drivers and input RC from their schematics, and every row of this
configuration ran there (56 minutes on 8 cores). Three benches cannot run on the extracted cells, because they probe
or replace subcircuits inside the drawn cells that the extraction flattens: cmfb (rows cmfb_pm and output_cm) opens
the CMFB loops at the sink gates, headroom probes a transconductor's tails, and thd probed Gin's tails by their
subcircuit names. Its probe now takes either form, and thd was rerun alone on the extracted cells with
`signoff sim signoff/saptrimlowpass.toml thd` in the same copy, which held that change of benches/filter_bench.py.
Every locked row that ran is met except the model's, which waits for the model, and the stretch row offset_sigma.

| Row | Figure | Limit | Schematic, worst | Where | Extracted, worst | Where | Status |
|---|---|---|---|---|---|---|---|
| function_tt | 20 MHz rejection against 1 MHz, tt | at least 40 dB | 49.89 dB | tt | 50.34 dB | tt | met |
| function | same, input common mode 0.8 and 1.0 V | at least 40 dB | 46.74 dB | slow_cold, 0.8 V | 48.34 dB | slow_cold, 0.8 V | met |
| function_gain | 1 MHz gain in the same transient | 0 +- 0.5 dB | -0.103 dB | tt, 0.8 V | -0.075 dB | fast_hot, 0.8 V | met |
| cutoff | cutoff error after trim, 27 C, every supply | +-2.5 % | -1.28 % | tt, 1.62 V | +1.25 % | tt, 1.98 V | met |
| cutoff_drift | drift from the 27 C trim | +-10 % | -3.72 % | slow_cold, 85 C | -3.75 % | slow_cold, 85 C | met |
| dc_gain | DC gain after trim | 0 +- 0.5 dB | -0.061 dB | slow_cold, 85 C | -0.061 dB | slow_cold, 85 C | met |
| peaking | passband peaking | at most 0.5 dB | 0.042 dB | fast_hot, 85 C | 0.095 dB | fast_hot, 85 C | met (stretch 0.2 dB met) |
| attenuation | attenuation at 20 MHz | at least 40 dB | 46.73 dB | slow_cold, -40 C | 47.71 dB | fast_hot, -40 C | met |
| thd | THD, 500 kHz at 400 mVpp out | at most -40 dB | -52.24 dB | fast_hot, 1.0 V | -52.13 dB (rerun) | fast_hot, 1.0 V | met |
| noise | output noise, 10 kHz to 5 MHz | at most 300 uV | 243.2 uV | fast_hot | 244.3 uV | fast_hot | met |
| noise_temperature | the same at -40, 27 and 85 C (project row) | at most 300 uV | 278.2 uV | slow_cold, 85 C | 288.6 uV | slow_cold, 85 C | met |
| cmfb_pm | CMFB phase margin, codes 0 and 31 | at least 50 deg | 65.3 deg | fast_hot | cannot run | | met on the schematic |
| output_cm | output common mode less 0.9 V | +-50 mV | +10.1 mV | slow_cold | cannot run | | met on the schematic |
| bias_pm | replica and reference loop margins | at least 50 deg | 62.8 deg | slow_cold | 53.4 deg | slow_cold | met |
| startup | settling after a 10 us supply ramp | at most 20 us | 3.05 us | slow_cold | 3.29 us | slow_cold | met |
| dc_gain_mismatch | DC gain, 20 mismatch samples | 0 +- 0.5 dB | -0.120 dB | tt | -0.120 dB | tt | met |
| output_cm_mismatch | output common mode, 20 samples | +-50 mV | -20.3 mV | tt | +25.0 mV | tt | met |
| offset_sigma | untrimmed offset sigma (stretch) | at most 4 mV | 6.85 mV | tt | 11.33 mV | tt | missed, stretch |
| power | supply power, idle | at most 4 mW | 2.83 mW | tt | 2.83 mW | tt | met |
| ota_headroom | tail margin, one gate at 0.67 V (project row) | at least 0 mV | 65.6 mV | slow_cold | cannot run | | met on the schematic |
| cutoff_mismatch | cutoff error after trim, 20 samples, trim point (project row) | +-2.5 % | -1.11 % | tt | -1.20 % | tt | met |
| peaking_mismatch | peaking after trim, 20 samples (project row) | at most 0.5 dB | 0 dB | tt | 0.019 dB | tt | met |
| attenuation_mismatch | attenuation at 20 MHz after trim, 20 samples (project row) | at least 40 dB | 48.6 dB | tt | 49.6 dB | tt | met |
| model_agreement | model cutoff against the transistors | +-3 % | | | | | pending, the model is not built |

At the trim point the codes on the schematic are 15 (cutoff) and 0 (compensation) at tt, 4 and 0 at slow_cold, and
30 and 0 at fast_hot, where the trim bench measures cutoff steps (step_pct) of 2.29 %, 3.30 % and 1.86 %. The
3.30 % at slow_cold is over the 2.7 % of review finding C1 (pending c1_step). On the extracted cells the codes are
11 and 0, 2 and 0, and 24 and 2, with steps of 2.59 %, 3.50 % and 2.04 %. The compensation sits at its lowest code at every corner, so the range has no room
below (see the design notes).

The drawn core's own rows (`signoff run signoff/saptrimlowpass_core.toml`, extracted cells) are met: DRC and LVS of
the ten leaf cells and biquad A, the array capacitance and branch tau, G of every transconductor variant, the CMFB
common mode with the node pair swung apart, and biquad A's gain. Both planted faults are caught.

![Trimmed response at tt](doc/response_tt.png)

The plot shows the response of the schematic at tt after the trim (cutoff code 15, compensation code 0, the least)
beside the most compensation (code 7). tools/plot_response.py generated it at commit e05093a
(`python3 tools/plot_response.py`).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input, common mode 0.9 +- 0.1 V |
| outp, outn | output | differential output at a common mode of 0.9 V, drives the ADC (0.5 pF behind 300 Ohm) |
| iref | input | 10 uA into the macro |
| cut0 to cut4 | input | cutoff code, static CMOS levels, cut4 is the MSB, a higher code is a lower cutoff |
| comp0 to comp2 | input | compensation code, static CMOS levels, a higher code is a longer Rd C |

## Getting started

You need ngspice 45 with its shared library (libngspice), the sky130A PDK under `$PDK_ROOT`, Magic and netgen,
Python 3.11 and make. These commands do the set-up and work on a fresh machine:

```
make trim     # trims the transistor schematic at the typical corner and prints each step, the codes and the response
make layout   # draws every drawn cell and biquad A into build/layout/
make test     # the tests (pytest); .ci/run calls this
```

`make trim CORNER=slow_cold` trims at another corner. `make trim` runs the schematic of every cell, so its codes are
higher than those of the signed-off runs, which use the extracted cells. Both Python targets install the packages in
requirements.txt first.

## Trim procedure

The tester trims once, at 1.80 V and 27 C, with the input common mode at 0.9 V. With the compensation code at 4 it
sets the cutoff bits from cut4 down, keeping each bit while the gain at 5.00 MHz relative to the gain at 100 kHz is
above -3.01 dB, and then takes the nearer of the two codes that bracket -3.01 dB. Next it tries every compensation
code and keeps the least compensation whose peaking (the largest gain from 100 kHz to 5 MHz over the gain at
100 kHz) is at most 0.05 dB, stepping up from code 0 and stopping at the first code that passes. Last it rechecks the
cutoff at that compensation code, stepping from the code found to the two neighbours that bracket -3.01 dB. At either
end of the range the code is clamped to 0 or 31 and the part is reported as out of range. Each step measures only
the frequencies it reads: 100 kHz and 5.00 MHz for the cutoff, eleven points from 100 kHz to 5 MHz for the peaking.

The search (trim/search.py) takes its measurements through one interface, a `response(cut, comp, frequencies)`
method, so a model can serve it as well as the transistors. On the transistors it drives ngspice through its shared
library (trim/ngspice_shared.py, ctypes) and changes the pin sources inside one loaded session. A trim takes 10 to 14
AC analyses, each dominated by its operating point. InSpice, the maintained Python wrapper of ngspice, was not used: its releases on PyPI
use Python 3.12 syntax and do not import on Python 3.11.

## Sign-off

`signoff` is a tool that the project needs; it is installed on the machine and is not part of this repository.
`make signoff` runs `signoff run` on every configuration in signoff/. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Configuration | Kind | What it holds |
|---|---|---|
| signoff/saptrimlowpass.toml | models | the locked limits of the specification (signoff/saptrimlowpass.limits.toml) and the project's rows noise_temperature, ota_headroom, cutoff_mismatch, peaking_mismatch and attenuation_mismatch, on the whole macro. The drawn cells run from their extraction (capacitance only), the other blocks from their schematics |
| signoff/saptrimlowpass_core.toml | analog | DRC, LVS and extraction of every drawn cell and of biquad A, one row on each cell alone, and the two planted faults |

| Bench | Kind | Prints |
|---|---|---|
| function | trim, then a transient of a 1 MHz and a 20 MHz tone, 200 mVpp each | rejection_db, passband_gain_db |
| trim | trim at 1.80 V and 27 C, AC at the point's supply and temperature | cutoff_error_pct, drift_pct, dc_gain_db, peaking_db, atten_20mhz_db, code_cutoff, code_comp, out_of_range, step_pct |
| thd | trim, then 500 kHz at 400 mVpp differential output | thd_db, gin_tail_vds_min_v |
| noise | trim, then .noise | noise_uvrms, noise_share_BLOCK_pct |
| cmfb | four CMFB loops opened at the sink gates (Tian), cutoff codes 0 and 31 | phase_margin_deg, output_cm_error_mv |
| bias | replica loop at compensation codes 0 and 7 with cutoff codes 0 and 31, and the reference loop | phase_margin_deg |
| startup (deck) | 10 us ramp of supply, bench current, input and pins | settle_us |
| power (deck) | idle transient | supply_mw |
| dc (deck) | mid codes, operating point from a transient, gain at 10 kHz | gain_db, output_cm_error_mv, offset_mv |
| headroom | loop transconductor with one gate at 0.67 V | tail_margin_mv |
| cap_array, ota, cmfb, biquad_a (decks, core) | each drawn cell alone | capacitance and branch tau, G and excess delay, CMFB common mode, biquad A gain |

The function, trim, thd and noise benches are Python commands because they run the trim search inside one ngspice
session. The benches include benches/wire_loads.spice, which `python3 -m trim.wire_loads` writes from spice/ and the
configuration: the estimated wire loads of drawn cells that still run as schematics, and the wiring between biquad A's
cells from its extraction. A test fails when the committed file is out of date.

## Layout

`make layout` runs one Magic script a family (layout/cap_array.tcl, layout/ota.tcl, layout/cmfb.tcl) for every
variant, and layout/biquad_a.tcl for the assembly, into build/layout/. Nothing drawn is committed. doc/layout.rst
describes the floorplan, the matching and the extracted capacitances.

![Biquad A, drawn](doc/core_layout.png)

The picture is biquad A (1661 x 320 um): the four arrays at the left, then Gin, A1, A2 and the CMFBs of n1 and n2.
`$PYTHON_EXE tools/plot_layout.py` draws it from build/layout/sapt_biquad_a.gds.

## Block benches and long runs

The block benches under benches/blocks/ cover the review findings one block at a time. `make blocks` runs them
at the corners each one needs, and `make block-NAME CORNER=...` runs one. They include the models through a corner
header that tools/corners.py writes, and the cells' schematics without the estimated wire loads.

| Target | Runs | Where the result is kept |
|---|---|---|
| `make crossings` | the shortest bench of every block and the trim bench at the crossings: slow and cold at 1.98 V, fast and hot at 1.62 V, ss with low and ff with high passives | build/crossings/, summarised in doc/design_notes.rst |
| `make mode-check CORNER=...` | the macro in ngspice's default and HSPICE modes, with their largest node and AC differences | build/mode_check/, quoted in doc/design_notes.rst |
| `make trim-mismatch` | the trim bench over the 20 mismatch samples at 1.62 and 1.98 V and at -40 and 85 C | build/trim_mismatch/ (results in the design notes) |

## Sizing tables

`make tables` builds gm/ID, intrinsic-delay (fT) and noise tables in ngspice for nfet_01v8, nfet_01v8_lvt and
pfet_01v8_lvt over L at tt 27 C, ss -40 C and ff 85 C (build/tables/). The gm/ID data are written as pickles that
pygmid's `Lookup` class reads, and as CSV files. The noise table gives the drain current noise at a fixed current of
about 40 uA over L, at 10 kHz, 100 kHz, 1 MHz and 10 MHz.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one leaf block a file, and the levels sapt_biquad_a, sapt_biquad_b and saptrimlowpass |
| layout/ | one Magic script a drawn family, and the biquad A assembly |
| benches/ | the bench ports of the macro, the filter and macro benches, the decks, the cell decks (cells/) and block benches (blocks/) |
| trim/ | the tester procedure, the ngspice session, the measurement code and the wire-load file's generator |
| tools/ | corner headers, the sizing tables, the block bench runner and the plot scripts |
| signoff/ | the two configurations, the locked limits and the pending list |
| doc/ | the design review table, the design notes and the floorplan |
| tests/ | pytest cases for the measurement, search and wire-load code, and the planted faults (tests/cases/faults/) |
