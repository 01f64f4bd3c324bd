# Design-space reduction sizing

The track-and-hold is sized from three kinds of independent variable, as in 'Transistor-Level Synthesis of Pipeline Analog-to-Digital Converters Using a Design-Space Reduction Algorithm', Section III: the unit capacitance, the time constant of the hold loop and the vdsat of every OTA device (100 mV or more). Branch currents and channel lengths are seeds too, because the circuit designers choose them. The tool applies the paper's constraints of Section III-A with no DAC branches (Ci = 0, Cf = Cs, G = 1), sizes every device from ngspice look-up tables as in Section III-C, and repeats the parasitic loop of Section III-B until beta and the widths settle.

## Running it

You build the tables and the sizing from the top of the work tree:

```
make lut     # build/dsr/lut.npz (tt 27 C), lut_ss85.npz (ss 85 C) and lut_ss_cold.npz (ss -40 C), under 30 s each
make size    # build/dsr/sizing.csv and build/dsr/summary.txt
python3 -m pytest -q tests/test_dsr_*.py tests/test_schematic_sizes.py
```

`tests/test_schematic_sizes.py` finds every row of `sizing.csv` in `cells/CELL.sch` and requires the same model, L and nf, and a W within 0.5 %. When you change a size by hand, you carry the change back into the seeds and run `make size` again, so that the table and the schematic agree.

`python3 -m dsr.lut --corner ss --temp 85 --out FILE` sweeps another corner of the kit's combined library. The sizing reads the typical table for every operating point and parasitic, the ss 85 C table (`--slow-lut`) for the switch resistances at the slow corner, and the ss -40 C table (`--slow-cold-lut`) for the tail headroom alone.

## Tables

Each table holds nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt as one finger for eleven lengths from 0.15 to 2.0 um. The reference width is 5 um, except for pfet_01v8_lvt, which is swept at 10 um because the OTA draws it in fingers of 10 um or more and the kit bins those widths apart. pfet_01v8_lvt starts at 0.35 um, its shortest length in the kit. The gate is swept from 0 to 1.8 V in 10 mV steps at eight drain voltages and five body biases. PMOS values are stored as magnitudes of VSG, VSD and VBS. Each device is one ngspice run, and two run at a time.

| Entry | Unit | Content |
|---|---|---|
| id, gm, gds, gmbs | A/um, S/um | operating point, per um of width |
| vth, vdsat | V | BSIM operating point |
| cgg | F/um | intrinsic gate capacitance plus the three overlaps |
| cdd, css | F/um | intrinsic term plus overlap plus junction (diffusion 0.29 um long) |

Note that ngspice reports BSIM4's cgg, cdd and css without the overlap and junction terms, so the tool adds them. A table that is missing, unreadable, of the wrong shape or not finite stops the sizing.

## Seeds

Every seed is in `dsr/seeds.toml`. Each device names its model (`kind`), L and number of fingers (`nf`). The OTA devices also take their branch current, drain and body voltages and vdsat from a typical operating point of the OTA testbench, and the nulling device takes its gate drive and the product Rz gm2 from it. The GBW seed is gm1/(2 pi Cc) at that operating point, so the input pair is sized for the gm that it has. The switches take an on-resistance target, and the capacitors take their size. The output capacitor of each OTA output (`cload`, drawn as Cload_p and Cload_n) is part of the load CL. When the circuits change, you copy the new values into that file and run `make size` again.

The input pair and the second-stage driver are sized for a transconductance (`for_gm`). Their `vdsat` is a ceiling, and when the needed gm/Id would take vdsat below `vdsat_min` the tool raises the current and says so in the reason column.

The switch targets are resistances at ss 85 C from the slow table, with the gate driven from the 1.62 V supply and the source at the top of each switch's range. The input switch is read at `input_top`. The bottom-plate and common-mode switches are read at `vcmx_slow + vcmx_span`, the VCMX that the whole circuit settles to at ss 85 C plus the plan's 0.1 V. A one-finger table still reads a little below the core's switch testbench (`benches/core_ron.sp`, 7 % for the bottom-plate switch), so the targets leave that much margin to the project's rows. The bootstrapped gate drive comes from the charge shared between Cboot and the switch gate.

## Gates

The sizing fails, and writes no `sizing.csv`, when one of these is missed:

| Check | Rule |
|---|---|
| noise | five terms in quadrature at 85 C against the specification's 200 uV (below) |
| settling | slewing plus two-pole linear settling at 63 degrees and the slow GBW, within the 23.0 ns hold window, and beta x GBW of 80 MHz or more |
| gain | estimated A0 against 2^(N+1)/beta from eq. (13) |
| slewing | 0.25 V a side in 2 ns or less |

The noise estimate adds, differentially and input-referred:

| Term | Formula |
|---|---|
| sampled charge | 2kT/(beta Cs) |
| first stage | 2kT gamma (1 + eta)/(beta Cc), eta = gm of Mload over gm of Minput |
| second stage | 2kT gamma (1 + eta2)(1 + C1/Cc)/CL, eta2 = gm of Msource over gm of Mdrive |
| nulling resistor | 2kT Rz gm2/CL, with Cc taken as a short |
| switches and references | the `other` seed |

CL is the whole load of one output in hold: the output capacitor, the MDAC, the CMFB sense capacitor, (1 - beta) Cs, the output devices' drains and the flip switch.

The noise bound of eq. (18) and gm,min of eq. (20) are printed in the summary but gate nothing. They refer the OTA noise with the signal gain and half the noise bandwidth of the hold loop, so they read up to 2/beta^2 low in power. The other checks in the summary (gain target, phase margin, beta, tracking pole, tail headroom) are printed for the designers.

The tail headroom is checked where it binds: ss, -40 C, 1.62 V, with the summing nodes at the top of the hold input range (the `hold_cm_slow_cold` seed, the settled hold common mode of the ota bench at ss_cold, plus `hold_range`). The input pair's VSG comes from the ss -40 C tables at its sized current density. Its well is on VDD, so its body bias is the headroom itself, and the tool solves the two together: headroom = VDD - common mode - VSG(body bias = headroom). The tail's vdsat at that corner comes from the same tables at its sized density, and the target is that vdsat plus the `margin` seed.

## Limits of the estimate

The noise terms are thermal, with one `gamma` for every device, and leave out flicker noise. Against the frozen-hold .noise at ss 85 C they read the load and second-stage devices low and the nulling resistor high, so the noise testbench remains the figure that counts.

The phase margin is a two-pole estimate with the nulling resistor at `rz_gm2`/gm2, and the slow-corner settling uses the budget's 63 degrees with the `gbw_slow_ratio` seed. Neither replaces the loop and settle benches. The tail headroom is a table estimate at the seeded common mode. Its margin over vdsat reads -19 mV, against -9 mV from the ota bench at ss_cold with the common mode 0.1 V up.

The tables hold single fingers, and the kit gives a device drawn in many fingers more current at the same bias (3.4 % for the 30 fingers of Mdrive). The OTA drawn at the sized widths therefore runs above its seeded currents. At tt, 27 C the OTA testbench gives 296 uA a side in the first stage and 1187 uA in the second, against seeds of 288.7 and 1125.3 uA. Copy new currents into the seeds only when the circuit changes, not after the widths come from the tool, because each copy would widen the devices again by the same error.
