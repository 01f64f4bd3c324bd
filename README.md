# hastyhold

hastyhold is a fully differential flip-around track-and-hold for the front of a 10-bit 20 MS/s pipeline ADC on SKY130 (1.8 V devices). It samples a 1.0 Vpp differential input with bottom-plate switches and a bootstrapped NMOS switch on each side, and holds the sample across a two-stage Miller OTA that drives the first MDAC's sampling capacitors (1 pF a side). The flip-around gives a gain of one that does not depend on capacitor matching. Bottom-plate sampling makes the sampling instant and its charge injection independent of the signal. The devices are sized by a design-space reduction tool that maps the unit capacitance, the OTA time constant and vdsat onto widths from ngspice look-up tables.

```
          50 ohm   +--------------------- hh_core -----------------------+
 INP --/\/\--+-----| hh_bootsw(PH1) --AP--||Cs_P||--XP--+                 |
             |     |              AP <-- hh_bootsw(PH2) --+-- OUTP (flip) |
             |     |              PH1E: XP = XN = VCMX  |                 |
 INN --/\/\--+-----| hh_bootsw(PH1) --AN--||Cs_N||--XN--+                 |
                   |              AN <-- hh_bootsw(PH2) --+-- OUTN (flip) |
                   +------------------------------------|-----------------+
                                                XP, XN  v
 CLK --> hh_clkgen --> PH1 PH1E PH2 (+B)          +--------+  OUTP --+-- 1 pF
 PD  --> hh_bias, hh_clkgen, hh_ota, hh_cmfb      | hh_ota |          |
 IREF -> hh_bias --> VBP VBPC VBNC VBN VCMO1      +--------+  OUTN --+-- 1 pF
                     VCMX VOCM VCMB        hh_cmfb (SC, on OUTP/OUTN) --> VCMFB
```

CLK high is track and CLK low is hold. In track the bootstrapped input switches connect each input to the bottom plate of its sampling capacitor, while PH1E shorts the summing nodes XP and XN together and to VCMX. PH1E falls first and defines the sampling instant. After the non-overlap time PH2 closes the bootstrapped flip switches, and the OTA settles each output to the sampled input. The held output is valid at the next CLK rising edge. PD high stops every bias current, opens every switch and takes the supply current to leakage.

## Results

Every figure below comes from one `.ci/run` in a clean clone of commit 839bb3e on the 8-core development machine (the run of d254911, with the same circuits and benches, gave every figure the same), which ran `signoff run` on both configurations. Both ended in SIGNOFF PASS. In the whole-circuit rows the core (the four bootstrapped switches and the sampling network) is the C-only extraction of its layout, and the clock generator, bias, OTA and CMFB are their schematics with junction areas and estimated wire loads. Each row was run at tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C), ss_cold (ss, 1.62 V, -40 C) and ff_cold (ff, 1.98 V, -40 C) unless it says otherwise, and the worst corner is named. Rows marked "project" are the project's own; every other limit is the specification's. The model rows compare the model with the same extracted-core circuit.

| Row | Figure | Limit | tt | Worst corner |
|---|---|---|---|---|
| function_tt, function | func.err_mv | at most 5.0 mV | 1.07 mV | 1.46 mV at ff_cold |
| power | func.pwr_mw | at most 9.5 mW | 6.19 mW | tt only |
| settle | settle.err_mv | at most 0.49 mV | 0.0034 mV | 0.0059 mV at ff_cold |
| track | track.dev_db | at most 1.0 dB | 0.14 dB | 0.23 dB at ss_hot |
| sfdr | sfdr.sfdr_dbc | at least 60 dBc | 97.9 dBc | 95.1 dBc at ff_cold |
| sfdr_mismatch | sfdr.sfdr_dbc | at least 60 dBc | 95.8 dBc, worst of 5 samples | tt only |
| ota_gain | ota.a0_db | at least 70 dB | 82.0 dB | 77.4 dB at ss_hot |
| pm_hold | loop.pm_dm_deg | at least 60 deg | 70.4 deg | 69.6 deg at ss_hot |
| pm_cm | loop.pm_cm_deg | at least 60 deg | 99.2 deg | 95.8 deg at ff_cold |
| noise (at 85 C) | noise.vn_uv | at most 200 uV | 167.9 uV | 179.8 uV at ff_cold |
| startup | startup.cycles | at most 20 cycles | 11 | 12 at ss_hot and ss_cold |
| model_agreement | model.sndr_err_db | at most 2.0 dB | 0.39 dB | 1.68 dB at ss_hot |
| sndr_model (stretch) | model.sndr4k_db | at least 59 dB | 66.3 dB | 66.1 dB at ss_hot |
| offset_sigma (stretch) | offset.vos_mv | at most 3.0 mV | 1.84 mV, sigma of 20 samples | tt only |
| hold_end (project) | func.hold_end_mv | at most 0.1 mV | 0.00007 mV | 0.0031 mV at ff_cold |
| ph2_after_clock (project) | func.ph2_late_ns | at least 0.5 ns | 0.90 ns | 0.65 ns at ff_cold |
| nonoverlap_rise (project) | func.gap_rise_ns | 0.3 to 1.0 ns | 0.48 ns | 0.35 ns at ff_cold |
| nonoverlap_fall (project) | func.gap_fall_ns | 0.3 to 1.0 ns | 0.62 ns | 0.88 ns at ss_hot |
| ph1e_lead (project) | func.lead_ns | 0.2 to 0.5 ns | 0.34 ns | 0.498 ns at ss_cold |
| powerdown_current (project) | powerdown.pd_ua | at most 10 uA | 1.64 uA | 1.75 uA at ff_cold |
| ota_gain_fast_hot_low_supply (project) | ota.a0_db | at least 70 dB | | 74.8 dB at ff, 85 C, 1.62 V |
| ota_gain_input_range (project) | ota.a0_range_db | at least 70 dB | 81.3 dB | 73.5 dB at ss_hot |
| ota_gain_input_range_fast_hot_low_supply (project) | ota.a0_range_db | at least 70 dB | | 72.9 dB at ff, 85 C, 1.62 V |
| bootstrap_stress (project) | stress.vmax_v | at most 2.08 V | 1.85 V | 2.04 V at ff_cold |
| phase_swing (project) | stress.phase_swing_v | at most 2.08 V | 1.85 V | 2.06 V at ff_cold |
| bootstrap_junction (project) | stress.junction_fwd_v | at most 0.5 V | 0.40 V | 0.46 V at ff_cold |
| core_input_ron (project, `signoff/hh_core.toml`, extracted core alone) | core_ron.ron_input_max | at most 40 ohm | 22.1 ohm | 34.6 ohm at ss_hot |
| core_bottom_ron (project, `signoff/hh_core.toml`, extracted core alone) | core_ron.ron_bottom_max | at most 30 ohm | 17.3 ohm | 29.4 ohm at ss_hot |

ota_gain_input_range is the lowest gain of the OTA in the hold loop at full-scale output with the hold common mode where it settles and 0.1 V either side, reached by moving the input common mode. core_bottom_ron reads the bottom-plate switch over the corner's VCMX and 0.1 V either side.

The model's agreement with the transistors' 64-sample SNDR, corner by corner:

| Corner | Transistors | Model, noise off | Difference | Model with noise, 4096 samples |
|---|---|---|---|---|
| tt | 97.54 dB | 97.93 dB | 0.39 dB | 66.25 dB |
| ss_hot | 100.18 dB | 101.85 dB | 1.68 dB | 66.06 dB |
| ss_cold | 99.90 dB | 100.86 dB | 0.96 dB | 67.84 dB |
| ff_cold | 94.96 dB | 95.51 dB | 0.55 dB | 66.75 dB |

The drawn core passes DRC in KLayout and Magic and LVS, and `signoff run signoff/hh_core.toml` ends in SIGNOFF PASS. Its area is 20,592 um2 (221.2 x 93.1 um). A picture of it, drawn from the GDS by `make layout-png`, is in `doc/hh_core_layout.png`.

The noise row is an estimate: ngspice has no periodic noise analysis, so the bench adds the .noise output of the circuit frozen in hold to the sampled 2kT/(beta Cs), with beta from an AC run of that frozen hold and Cs as four kit units a side at each corner. It also prints the held noise of each device group (`held_GROUP_uv`), and `doc/note_noise_target.rst` gives the breakdown against the plan's 160 uV target, which is not met. pm_cm is the worse of the first-stage and output common-mode loops. Three faults are planted in copies of the design: a shorted nulling resistor fails pm_hold, a second stage drawn at the minimum length fails ota_gain_input_range (and lowers the model's gain, `doc/note_second_stage_fault.rst`), and one Cs unit strapped to the other side fails LVS. The crossings of process, supply, temperature and passives are recorded in `doc/crossings.rst`.

The datasheet, `doc/datasheet.md`, carries the full results table with margins, the budget line that each figure traces back to, and plots of the main curves.

## Model

The behavioural model in `model/` computes the held output of every sample from the finite gain over the output swing, slewing and two-pole settling in the hold window, the input switches' on-resistance with Cs, the summing-node steps at the sampling instant, the static third-order error that the held DC levels show beyond the OTA transfer, the output common mode and the part of it that the drawn core's asymmetry turns into a differential error, and kT/C and OTA noise. The model bench (`python3 -m model.bench`, bench `model` in `signoff/hastyhold.toml`) takes every parameter from block runs at the same corner: the core alone (switch resistance and injection), the circuit frozen in hold (OTA transfer, loop gain, slew, noise) and a sequence of held DC levels (common mode, static third-order error and phase timing). It then runs the sfdr deck's 64-sample transistor record and the model on the same input. With its noise off the model is held to the transistors' SNDR within 2 dB (row model_agreement). With noise on it gives the SNDR of a 4096-sample record (stretch row sndr_model). `doc/note_model.rst` lists each effect with its equation and block, and `doc/note_model_agreement.rst` records how the two were brought together.

## Pins

| Pin | Direction | Level |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | 0 V |
| INP, INN | input | 0.9 V common mode, 1.0 Vpp differential full scale (0.65 to 1.15 V a side), from 50 ohm a side |
| OUTP, OUTN | output | held differential output around VOCM = VDD/2, each loaded by the next stage's 1 pF |
| CLK | input | 20 MHz, 50 % duty, rail to rail, 100 ps edges; high is track, low is hold |
| IREF | input | 20 uA sunk into a diode-connected NMOS |
| PD | input | power-down, active high, rail to rail |

The held output is valid from the end of settling until 0.5 ns after the next CLK rise, so the next stage can sample it up to 0.5 ns after its own clock edge.

## Tools and PDK

The project needs these, none of which it installs itself:

| Tool | Where it comes from |
|---|---|
| SKY130 PDK (sky130A, with its ngspice, xschem, Magic, Netgen and KLayout set-up) | the open_pdks build of the chip design machine image, found through `$PDK_ROOT` (default `/opt/pdk`) |
| ngspice, xschem, Magic, Netgen, KLayout | the machine image's EDA installation, on the PATH |
| `signoff` | the sign-off command of the machine image (`/opt/signoff`, on the PATH) |
| Python 3.11 with numpy | the machine image |
| scipy, matplotlib, pytest | PyPI, installed by `make setup` from `requirements.txt` |

`signoff` is the project's sign-off tool: it runs the benches at every corner and holds each figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off.

## Setting up and running

Two commands do all the set-up on a fresh machine. The first builds the netlists and runs the whole track-and-hold at the typical corner, printing its held samples and figures:

```
make typical
```

The second builds everything (netlists, device tables, sizing) and passes the tests:

```
make test
```

`make signoff` runs the whole sign-off. It takes about 20 minutes on 8 cores (21.3 and 16.9 minutes for the whole `.ci/run` of commits d254911 and 839bb3e, `doc/runtimes.rst`), and an estimated 70 minutes on 2 cores (not run). Its results land in `build/signoff/hastyhold/` and `build/signoff/hh_core/`: `report.json` holds the verdict and every figure, `spec/table.md` and `spec/values.csv` hold the results table, and each run's deck and log are kept beside them. `make datasheet` then writes `doc/datasheet.md` and its plots in `doc/datasheet/` from those results, the sizing and the model, and fails if any result it needs is missing. CI runs `.ci/run`, which calls `make test`, runs `signoff run` on every configuration in `signoff/` side by side, builds the datasheet and prints `signoff/pending`.

## Layout of the tree

| Path | Content |
|---|---|
| `cells/` | leaf schematics (xschem) and the two SPICE levels above them, `hh_core` and `hastyhold` |
| `layout/` | Magic Tcl script that draws `hh_core`, and the script that draws its picture |
| `benches/` | ngspice decks and the Python readers of their records |
| `dsr/` | design-space reduction sizing tool |
| `model/` | behavioural model and its command bench; its block decks are in `benches/model/` |
| `signoff/` | sign-off configurations (`hastyhold.toml` for the whole circuit, `hh_core.toml` for the drawn core), the locked limits and the pending list; `signoff/crossings/` runs the benches at the crossings, outside CI |
| `tests/` | pytest cases; inputs written here are in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet (generated by `doc/datasheet.py`), design review, design notes and run times |

## Reference

The sizing follows 'Transistor-Level Synthesis of Pipeline Analog-to-Digital Converters Using a Design-Space Reduction Algorithm' (J. Ruiz-Amaya, M. Delgado-Restituto, A. Rodriguez-Vazquez, IEEE Transactions on Circuits and Systems I, 2011), Section III.
