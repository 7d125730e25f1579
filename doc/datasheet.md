# greenrail LDO datasheet

greenrail is a capless low-dropout regulator, hard IP on IHP SG13G2. It
supplies a 1.2 V rail within 2% to the pixel column readout of an image
sensor, from a raw input of 1.6 to 3.6 V, at 0 to 3 mA, over -40 to 125 C.
The only output capacitor is 100 pF of cap_cmim inside the block, so no
external capacitor is needed. The loop is stabilised by hybrid-cascode
compensation: the NMOS and PMOS cascodes of the error amplifier's push-pull
output branch act as current buffers, and each carries part of the
compensation capacitance from VOUT into the pass gate ("Low-Dropout
Regulators: Hybrid-Cascode Compensation to Improve Stability in Nano-Scale
CMOS Technologies", Section II).

The error amplifier and compensation core (`ldo_core`) is drawn, and every
figure below simulates its extracted netlist. The bias, pass device,
divider, output capacitor and test block are simulated from their
schematics with estimated wire loads. The control logic is simulated as the
cells that the kit's OpenROAD flow placed, with the wire loads of its
extraction. A Verilog-A model of the loop is held to the transistors on the
load step.

## Block diagram

```
 VIN ──┬──────────────┬───────────────────────┐
       │              │                       │
 IBIAS ─► ldo_bias ───► ldo_core ── GATE ──► ldo_pass ──┬──────────────► VOUT
 EN ───►  (bias,      │ (ldo_ea, ldo_hcc)               │
           receiver)  │   ▲  ▲ CC1, CC2 from VOUT ──────┤
 VREF ─(10 kohm)──────┘   │  └── VFB ── ldo_divider ────┤
                          │                             ├── ldo_cout (100 pF)
 TM1, TM0, EN ─► ldo_ctrl (on VOUT) ─► ldo_test ────────┘──► ATEST
```

The pass device is an sg13_hv PMOS of 480 um / 0.45 um. The divider of six
5 kohm rppd units sets VFB to VOUT / 1.2 and is the only load at 0 mA. The
control logic (LOAD_ON = EN and TM0, BUF_ON = EN and TM1) is supplied from
VOUT, and every test switch is held off in the VIN domain until the
regulator is enabled. Each logic output reaches the test block's level
shifters through 10 kohm and 600 fF, which slows its edge to 12 to 19 ns
(10 to 90%, in the function runs of the CI run at commit 02748e0).

## Pins

| Pin | Kind | Level | Function |
|---|---|---|---|
| VIN | supply | 1.6 to 3.6 V | raw input, slewing at most 0.06 V/us while enabled; every device on it is sg13_hv |
| GND | ground | 0 V | |
| VOUT | output | 1.2 V | regulated rail, 0 to 3 mA, 100 pF inside |
| VREF | analog input | 1.0 V | reference, from a 10 kohm source |
| IBIAS | analog input | 5 uA | bias current into the pin |
| EN | digital input | 1.2 V CMOS | high enables |
| TM1, TM0 | digital input | 1.2 V CMOS | test mode (see Test modes) |
| ATEST | analog output | | VFB through the unity-gain buffer, high impedance when the buffer is off |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Input voltage VIN | 1.6 | 3.3 | 3.6 | V |
| VIN slew rate while enabled | | | 0.06 | V/us |
| Temperature | -40 | 27 | 125 | C |
| Load current | 0 | | 3 | mA |
| External output capacitance | | none | | |
| VREF, through 10 kohm | | 1.0 | | V |
| IBIAS, into the pin | | 5 | | uA |
| EN, TM1, TM0 high | 0.9 | | | V |
| EN, TM1, TM0 low | | | 0.3 | V |
| ATEST load (as characterised) | | 10 kohm and 100 pF to GND | | |

The EN and TM levels hold at any VIN. VIN may move while the regulator
regulates at up to 0.06 V/us, 1.8 V in 30 us (VIN slew row). Faster VIN
steps fail. A fast rise turns the pass device off, because the enable
level ENA of ldo_bias lags VIN by up to 1 V and its holds pull GATE to VIN;
a fast fall turns it fully on, because the filtered gate of the PMOS
current buffer (VCPF) lags above CBP, and GATE is pulled low. VOUT then
leaves its band by up to volts: 2.32 to 2.55 V for a 1.8 V fall in 1 us,
and 0.74 to 0.99 V at 0 mA for a 1.8 V rise in 1 us, while at 3 mA the
bench's ideal current load pulls VOUT under GND.

| VIN edge, 1.8 to 3.6 V and back | Slew | VOUT, worst of three corners and 0 and 3 mA |
|---|---|---|
| 1 us | 1.8 V/us | 2.55 V peak, under GND at 3 mA |
| 10 us | 0.18 V/us | 1.880 V peak (ss_cold, 0 mA), 56.7% off |
| 30 us | 0.06 V/us | 1.218 V peak (ss_cold, 0 mA), 1.55% off |
| 100 us | 0.018 V/us | within 0.27% |

From `signoff sim signoff/ldo.toml line_step --corner tt,ss_cold,ff_hot
--samples 0 --at vdd=3.6 --at edge=1u,10u,30u,100u --at iload=0,3m` at
commit 61cdf59, without mismatch.

Every figure below is taken at three corners:

| Corner | Process | VIN | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical |
| ss_cold | ss | 1.6 V | -40 C | wcs |
| ff_hot | ff | 3.6 V | 125 C | bcs |

A row may set VIN itself (its Min at and Max at columns name the supply).

## Electrical characteristics

Min and Max are taken over every corner, supply and mismatch sample of a
row. For a row judged at 3 sigma they are the mean -3 and +3 sigma of each
corner. Typ is the tt corner's nominal value where the run has one, and
otherwise the mean of its tt samples, as the Typ is column says. The model
row compares the Verilog-A model with the same transistors, the logic bench
simulates the RTL, and the slack and violations come from the flow's routed
design. The table is made by `python3 doc/datasheet_table.py CONFIG
RUN_FOLDER COMMIT` from the run's `spec/values.csv` and `report.json`.

| Parameter | Limit | Unit | Min | Min at | Typ | Typ is | Max | Max at | Status |
|---|---|---|---|---|---|---|---|---|---|
| Output within 1.2 V +2% over VIN 1.6 to 3.6 V and load 0 to 3 mA, mismatch 3 sigma | -2 to 2 | % | -0.876 | ss_cold, 3sigma of 30 samples | -0.0001632 | tt mean of 30 samples | 0.983 | ff_hot, 3sigma of 30 samples | met |
| Output within 1.2 V -2% over VIN 1.6 to 3.6 V and load 0 to 3 mA, mismatch 3 sigma | -2 to 2 | % | -1.089 | ss_cold, 3sigma of 30 samples | -0.2064 | tt mean of 30 samples | 0.6794 | ff_hot, 3sigma of 30 samples | met |
| Phase margin from 0 mA (divider only) to 3 mA, extracted core | at least 45 | deg | 49.38 | ss_cold vdd=3.6 sample 10 | 58.96 | tt mean of 20 samples (100 values) at vdd=1.6 and vdd=3.6 | 73.42 | ff_hot vdd=3.6 sample 3 | met |
| Undershoot for a 0.1 to 3 mA step with 1 us edges, extracted core | 0 to 150 | mV | 16.49 | ss_cold vdd=3.6 sample 6 | 20.92 | tt mean of 20 samples at vdd=1.6 and vdd=3.6 | 29.68 | ff_hot vdd=1.6 sample 2 | met |
| PSRR at 10 kHz and 3 mA, VIN 1.8 to 3.6 V | at least 40 | dB | 51.2 | ff_hot vdd=3.6 sample 10 | 58.37 | tt mean of 20 samples at vdd=1.8 and vdd=3.6 | 69.52 | tt vdd=1.8 sample 3 | met |
| PSRR at 1 MHz and 3 mA, VIN 1.8 to 3.6 V (stretch) | at least 20 | dB | 23.36 | ff_hot vdd=1.8 sample 10 | 24.95 | tt mean of 20 samples at vdd=1.8 and vdd=3.6 | 25.73 | ss_cold vdd=3.6 sample 6 | met (stretch) |
| Output within 2% of final from 20 us after enable, 0 mA, VIN 3.6 V | 0 to 2 | % | 3.009e-06 | tt vdd=3.6 sample 4 | 2.151e-05 | tt mean of 10 samples at vdd=3.6 | 8.709e-05 | ss_cold vdd=3.6 sample 10 | met |
| Output never above 1.32 V after enable, 0 mA, VIN 3.6 V | 0 to 1.32 | V | 1.257 | ff_hot vdd=3.6 sample 5 | 1.28 | tt mean of 10 samples at vdd=3.6 | 1.3 | ss_cold vdd=3.6 sample 4 | met |
| Test-pin readout within 8 mV of the feedback node into 10 kohm and 100 pF, mismatch 3 sigma | -8 to 8 | mV | -3.1 | ff_hot vdd=1.6, 3sigma of 30 samples | 0.1423 | tt mean of 30 samples at vdd=1.6 and vdd=3.6 | 3.383 | ff_hot vdd=1.6, 3sigma of 30 samples | met |
| Quiescent current at typical, divider included, VIN 1.6 to 3.6 V | 0 to 120 | uA | 97.7 | tt vdd=1.6 sample 2 | 101.4 | tt mean of 20 samples at vdd=1.6 and vdd=3.6 | 104.3 | tt vdd=3.6 sample 8 | met |
| Whole IP with its logic regulates through enable and every test mode, typical | 0 to 2 | % | 0.1318 | tt | 0.1318 | tt nominal | 0.1318 | tt | met |
| Whole IP with its logic regulates through enable and every test mode | 0 to 2 | % | 0.1318 | tt | 0.1318 | tt nominal | 0.2849 | ss_cold | met |
| On-chip test load of 3 mA, 10% | 2.7 to 3.3 | mA | 2.986 | ss_cold | 3.036 | tt nominal | 3.048 | ff_hot | met |
| Phase margin of the test buffer into 10 kohm and 100 pF | at least 45 | deg | 65.8 | ff_hot vdd=3.6 | 68.74 | tt nominal, mean at vdd=1.6 and vdd=3.6 | 72.03 | ss_cold vdd=3.6 | met |
| Verilog-A model against transistors on load-step undershoot | 0 to 15 | % | 1.479 | tt | 1.479 | tt nominal | 2.594 | ff_hot | met |
| Self-checking and reset bench of the control logic, failures | 0 to 0 |  | 0 | tt | 0 | tt nominal | 0 | tt | met |
| Worst slack of the routed control logic at slow and fast corners, 5% derate | at least 0 | ns | 39.13 | tt | 39.13 | tt nominal | 39.13 | tt | met |
| Routing and DRC violations of the routed control logic | 0 to 0 |  | 0 | tt | 0 | tt nominal | 0 | tt | met |
| Output below 0.1 V with VIN up and EN at 0.3 V | at most 0.1 | V | 0.02055 | ff_hot vdd=3.6 | 0.02192 | tt nominal at vdd=3.6 | 0.02405 | ss_cold vdd=3.6 | met |
| Output below 0.1 V while IBIAS has not arrived, EN high | at most 0.1 | V | 0.02054 | ff_hot vdd=3.6 | 0.02192 | tt nominal at vdd=3.6 | 0.02405 | ss_cold vdd=3.6 | met |
| Output below 0.1 V while IBIAS has not arrived, EN low | at most 0.1 | V | 0.02054 | ff_hot vdd=3.6 | 0.02191 | tt nominal at vdd=3.6 | 0.02405 | ss_cold vdd=3.6 | met |
| Output never above 1.32 V when IBIAS arrives 10 us after VIN, EN high | at most 1.32 | V | 1.265 | ff_hot vdd=3.6 | 1.281 | tt nominal at vdd=3.6 | 1.291 | ss_cold vdd=3.6 | met |
| Output below 0.1 V after 20 us with EN at 0.3 V | at most 0.1 | V | 0.003009 | ff_hot | 0.003813 | tt nominal | 0.009968 | ss_cold | met |
| Output never above 1.32 V within 10 us of any TM edge, whole IP with its logic | at most 1.32 | V | 1.211 | ss_cold | 1.237 | tt nominal | 1.248 | ff_hot | met |
| Phase margin from 0 mA (divider only) to 3 mA with the test buffer on (TM = 10), extracted core | at least 45 | deg | 50.07 | ss_cold tm1=0.9 vdd=3.6 | 59.09 | tt nominal, mean of 10 values at tm1=0.9 vdd=1.6 and tm1=0.9 vdd=3.6 | 73.55 | ff_hot tm1=0.9 vdd=3.6 | met |
| Each device's largest terminal-to-terminal voltage through the function run (VDS, VGS, VGD, VSB, VDB; across two-terminal devices), the worst device | at most 3.6 | V | 1.693 | ss_cold | 3.318 | tt nominal | 3.62 | ff_hot | open, pending |
| Output noise from 100 Hz to 1 MHz at 3 mA, bench reference through 10 kohm | at most 100 | uV | 116.9 | tt | 116.9 | tt nominal | 116.9 | tt | open, pending |
| Output noise from 100 Hz to 1 MHz at 3 mA, no worse than before the noise work | at most 140.8 | uV | 102.1 | ss_cold |  | no tt run | 102.1 | ss_cold | met |
| Output noise from 100 Hz to 1 MHz at 3 mA, no worse than before the noise work | at most 202.39 | uV | 146.9 | ff_hot |  | no tt run | 146.9 | ff_hot | met |
| Output within 1.08 to 1.32 V for a 0.1 to 3 mA step with 200 ns edges, and back | 0 to 120 | mV | 53.38 | ss_cold vdd=3.6 | 66.6 | tt nominal, mean at vdd=1.6 and vdd=3.6 | 93.03 | ff_hot vdd=1.6 | met |
| Output within 1.2 V +/-2% while VIN moves from 1.8 to 3.6 V and back at 0.06 V/us (30 us edges), at 0 and 3 mA | 0 to 2 | % | 0.1365 | ff_hot edge=30u iload=3m vdd=3.6 | 0.2353 | tt nominal, mean at edge=30u iload=0 vdd=3.6 and edge=30u iload=3m vdd=3.6 | 1.549 | ss_cold edge=30u iload=0 vdd=3.6 | met |
| Undershoot of the Verilog-A model for the 0.1 to 3 mA step with 1 us edges, parameters from block runs at the corner | 0 to 150 | mV | 17.15 | ss_cold | 20.19 | tt nominal | 28.79 | ff_hot | met |
| PSRR of the Verilog-A model at 1 MHz and 3 mA, parameters from block runs at the corner | at least 20 | dB | 24.85 | ss_cold | 25.81 | tt nominal | 25.81 | tt | met |

From `signoff/ldo.toml`, run folder `build/signoff/ldo` of `.ci/run`, commit a0cdf9b (extracted core, routed logic, the other blocks from their schematics).

The device voltage row is open because of the 3.6 V exposure described
below, and the noise row at tt because the output noise is 116.9 uVrms
against the design target of 100 uVrms. The 1 MHz PSRR row is a stretch
row of the specification, met with 23.4 dB at worst.

### Crossing corners

Outside CI the benches also ran once, without mismatch, at five corners
that cross the specification's ranges: ss at 125 C and VIN 1.6 V (ss_hot),
ff at -40 C and 3.6 V (ff_cold), ff at 125 C and 1.6 V (ff_hot_low), and tt
with resistors and capacitors at wcs and at bcs (3.3 V).

| Figure | Range over the five crossings | Run |
|---|---|---|
| Output error, accuracy sweep | -0.24 to +0.24% | `make crossings`, commit 0d0fa13 |
| Phase margin, 0 to 3 mA | at least 49.9 degrees (ff_cold) | same |
| Undershoot, 1 us edges | 17.7 to 29.1 mV | same |
| Fast load step, 200 ns edges | 54.9 to 93.0 mV, VOUT within 1.118 to 1.294 V | same |
| PSRR at 10 kHz | at least 50.5 dB (ss_hot, 1.6 V) | same |
| PSRR at 1 MHz | 19.4 dB at ss_hot, 1.6 V, and 21.1 to 26.1 dB elsewhere | same |
| Output noise, 100 Hz to 1 MHz | 94.9 to 154.4 uVrms (ss_hot) | same |
| Start-up peak | at most 1.283 V (ff_cold) | same |
| Quiescent current | up to 110.5 uA (ff_hot_low) | same |
| Test buffer phase margin | at least 64.6 degrees | same |
| Function error, test load | at most 0.150%, 2.99 to 3.05 mA | same |
| TM-edge peak | at most 1.244 V (ff_cold) | same |
| Device voltage, worst device | 3.622 V (ff_cold) | same |
| Model undershoot error | 1.1 to 1.6% | same |

At ff_cold the worst device is the test load's keeper switch XNKS, gate to
drain at the TM0 edge, as at ff_hot. The 1 MHz PSRR at ss_hot, 1.6 V lies
outside the stretch row, which starts at VIN 1.8 V.

## Typical performance

The plots are made by `make plots` (`doc/plots.py`) from `signoff sim` runs
at tt, ss_cold and ff_hot without mismatch, on the extracted core. Each plot
names its commands and the commit at its foot. The plots below come from
commit e445924.

![Phase margin against load current](pm_load.png)

Phase margin with the loop opened at GATE and the test block off, at VIN
1.6 and 3.6 V as the phase margin row takes it (`signoff sim
signoff/ldo.toml stability --corner tt,ss_cold,ff_hot --samples 0 --at
tm1=0.3 --at vdd=1.6,3.6`). The margin is lowest at 0 mA, where the divider
alone sets the current of the pass device (50.6 degrees at ff_hot, 1.6 V),
or at 3 mA and VIN 3.6 V (49.9 degrees at ss_cold). The unity-gain frequency
rises from 3.1 to 4.0 MHz at 0 mA to 28 to 40 MHz at 3 mA.

![Load step](loadstep.png)

VOUT through the 0.1 to 3 mA step and back with 1 us edges (`signoff sim
signoff/ldo.toml loadstep --corner tt,ss_cold,ff_hot --samples 0`). The
undershoot is 17.5 to 28.1 mV and the overshoot on the return 19.6 to
30.2 mV, largest at ff_hot.

![Fast load step](fast_loadstep.png)

VOUT through the same step with 200 ns edges at VIN 1.6 V, the worse of the
row's two supplies (`signoff sim signoff/ldo.toml fast_loadstep --corner
tt,ss_cold,ff_hot --samples 0 --at vdd=1.6`). The undershoot is 50.0 to
81.8 mV and the overshoot 59.6 to 94.0 mV, largest at ff_hot, so VOUT stays
within 1.118 to 1.293 V.

![PSRR](psrr.png)

PSRR from VIN to VOUT at 3 mA, at each corner's VIN and at 1.8 V (`signoff
sim signoff/ldo.toml psrr --corner tt,ss_cold,ff_hot --samples 0`, and the
same with `--at vdd=1.8`). The bench takes the transfer from a noise
analysis with VIN as its input, swept from 100 Hz to 10 MHz. PSRR at
10 kHz is 52.1 to 62.4 dB and at 1 MHz 22.9 to 25.3 dB. Above the loop's
crossover the cascode filter holds the PMOS buffer's gate still, so VIN's
ripple reaches GATE through XMPC and GATE follows VIN. That holds a shoulder
of 22 to 25 dB up to about 1.3 MHz, and the rejection falls to about 9 dB at
10 MHz.

![Output noise](noise.png)

Output noise at 3 mA with the bench reference's 10 kohm in place, at each
corner's own VIN (`signoff sim signoff/ldo.toml noise --corner
tt,ss_cold,ff_hot --samples 0`). The bench source is only the transfer's
reference, so the spectrum is the regulator's own noise with the 10 kohm
included.

| Corner | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 Hz to 100 kHz | 100 Hz to 1 MHz |
|---|---|---|---|---|---|---|
| tt, 3.3 V | 344 nV/rtHz | 142 nV/rtHz | 109 nV/rtHz | 122 nV/rtHz | 46.2 uVrms | 116.9 uVrms |
| ss_cold, 1.6 V | 318 nV/rtHz | 127 nV/rtHz | 95 nV/rtHz | 106 nV/rtHz | 41.6 uVrms | 102.1 uVrms |
| ff_hot, 3.6 V | 393 nV/rtHz | 170 nV/rtHz | 136 nV/rtHz | 153 nV/rtHz | 55.3 uVrms | 146.9 uVrms |

Flicker noise dominates below about 10 kHz, and the flat part from 30 kHz to
1 MHz carries most of the 100 Hz to 1 MHz figure. Summed by device in the
noise analysis's summary at tt (schematic core), the fixed 14 uA source
XMPF and its replica XMPR give about a third of the output noise power, the
7.5 kohm source resistors of their NMOS copies about a fifth, the input
pair a tenth and the stage-1 loads about 14%. The fixed currents reach VFB
through the output branch's mirror ratio, so the design target of 100 uVrms
at tt is not met (see the open items of the README).

![Start-up](startup.png)

VOUT and EN from enable at 0 mA and VIN 3.6 V (`signoff sim
signoff/ldo.toml startup --corner tt,ss_cold,ff_hot --samples 0 --at
vdd=3.6`). It peaks at 1.265 to 1.284 V, and from 20 us after enable it
stays within 0.00003% of its final value.

![Test-pin readout](readout.png)

ATEST - VFB with TM = 10 into 10 kohm and 100 pF, as the readout bench sees
it at its operating point (`signoff sim signoff/ldo.toml readout --corner
tt,ss_cold,ff_hot --samples 0 --at vdd=1.6,2,2.4,2.8,3.3,3.6`). Without
mismatch the error is 22 to 39 uV. The readout row of the table, with
mismatch, spans -3.10 to 3.38 mV at 3 sigma (`.ci/run`, commit 0d0fa13).

## Test modes

| TM1 TM0 | Mode |
|---|---|
| 00 | normal, test block off |
| 01 | 3 mA on-chip load from VOUT to GND |
| 10 | VFB through the unity-gain buffer to ATEST, into 10 kohm and 100 pF |
| 11 | both |

The test load ramps on through an RC and off on a near-constant current,
because a step at logic speed would drop VOUT by volts before the loop
reacts.
Supply current drawn from VIN in each state of the function testbench
(EN, then TM 01, 10, 11 and 00, then EN low), with the divider included and
IBIAS excluded:

| State | Window (us) | tt, VIN 3.3 V | ss_cold, VIN 1.6 V | ff_hot, VIN 3.6 V |
|---|---|---|---|---|
| EN low, before the first enable | 7 to 10 | 1.967 uA | 1.201 uA | 2.165 uA |
| TM 00, enabled | 25 to 30 | 102.2 uA | 95.51 uA | 113 uA |
| TM 01, 3 mA test load | 37 to 40 | 3.138 mA | 3.081 mA | 3.161 mA |
| TM 10, buffer to ATEST | 50 to 55 | 225.4 uA | 217.5 uA | 237.8 uA |
| TM 11, both | 63 to 68 | 3.262 mA | 3.205 mA | 3.286 mA |
| EN low, 15 to 20 us after disable | 95 to 100 | 1.634 uA | 1.103 uA | 1.857 uA |

From `python3 doc/mode_currents.py RUN_FOLDER` on the `function.raw` of each
corner of the same run as the table (`signoff run signoff/ldo.toml` in
`.ci/run`, commit 0d0fa13). The test load itself is the step from TM 00 to
TM 01 (3.036, 2.986 and 3.048 mA), which the table's test load row
reports. With TM = 10 about 100 uA of the increase flows into the 10 kohm
at ATEST (VFB is 1.0 V), and the rest, 22 to 25 uA, biases the buffer. The
routed logic's seven cells leak about 5.3 uA at ff, 125 C and 1.2 V with EN
high and TM low (an operating point of the cells alone). The quiescent row
of the table (TM = 00, 97.7 to 104.3 uA at tt over mismatch) comes from the
quiescent testbench, and the README splits it by branch.

## Drawn core

![Drawn core](ldo_core.png)

The error amplifier and compensation core (`ldo_core`) is drawn by
`layout/core.py` from the kit's PCells and measures 223.3 x 202.4 um
(45191 um2). From `signoff run signoff/ldo_core.toml` in the CI run at
commit 0d0fa13, its layout has no DRC violation against the kit's KLayout
main and extra rules, matches its schematic in LVS (63 devices, 10 ports),
and carries 2691 fF of extracted wiring capacitance. The cascode filter's
2 pF capacitor and its two rhigh resistors sit beside the compensation
array. The pass device, the
100 pF and the other blocks are not drawn yet.

## Model

`model/ldo.va` is a Verilog-A model of the loop and its load transients for
OpenVAF. Its 32 parameters come from block runs of the transistors at the
same corner and supply (`benches/model.py`). It is held to the transistors
on the undershoot of the 0.1 to 3 mA load step, and it also gives VOUT at
both loads. The cascode filter's feed-forward from VIN into GATE enters as
a transcapacitance taken at 1 MHz, so the bench also prints the model's
PSRR at 1 MHz.

| Corner | Undershoot, model | Undershoot, transistors | Error | VOUT at 3 mA, model / transistors |
|---|---|---|---|---|
| tt, 3.3 V | 20.19 mV | 20.49 mV | 1.48% | 1.1981 / 1.1984 V |
| ss_cold, 1.6 V | 17.15 mV | 17.53 mV | 2.13% | 1.1959 / 1.1966 V |
| ff_hot, 3.6 V | 28.79 mV | 28.06 mV | 2.59% | 1.1986 / 1.2002 V |

From the model bench of the CI run at commit 0d0fa13, extracted core. The
model's PSRR at 1 MHz is 25.8, 24.9 and 25.1 dB at tt, ss_cold and ff_hot.
At the five crossing corners the error was 1.1 to 1.6% (`make crossings`,
same commit). The
model has no noise, no start-up path (bias, enables) and no test block
beyond its load on VOUT.

## Control logic

The logic is `rtl/ldo_ctrl.sv`, routed by the kit's OpenROAD flow with
seven cells (a buffer on each input, two AND cells and a buf_1 on each
output) in a 95 x 95 um die. Its self-checking testbench walks every input
combination and transition and holds EN low with TM unknown, and found no
failure in 152 checks. The routed design has a worst slack of 39.1 ns
against a 100 ns virtual clock at the slow and fast Liberty corners with a
5% derate, and no routing or DRC violation (the CI run at commit
0d0fa13). EN low clears both outputs, so it also acts
as the reset.

## Device voltages at VIN 3.6 V

Every device on VIN is sg13_hv. The kit's models name 3.3 V as the
maximum drain-source voltage of these devices. At VIN 3.6 V a device can see
up to VIN, which is 9% above that maximum. The function testbench takes each
device's own largest terminal-to-terminal voltage through its run (VDS,
VGS, VGD and the bulk junctions), and the worst is 3.620 V at ff_hot
(device voltage row), with the spread of node voltages, 3.625 V, beside it.
The test load's keeper switch XNKS sees it from gate to drain, as the load
gate kicks 20 mV under GND at the TM0 edge. ldo_bias's enable inverter
output runs 16 mV over VIN at the EN edge (3.616 V), and a latch device of
the level shifters saw 3.605 V in the function run at commit 47a0bda.
Operation at VIN above 3.3 V therefore relies on the devices tolerating
3.6 V plus these kicks, which the kit's models do not cover.

## Not characterised

- Start-up into a load.
- VIN moves other than between 1.8 and 3.6 V at 0 and 3 mA, and VIN moves
  with mismatch or at the crossing corners.
- Load steps other than 0.1 to 3 mA with 1 us and 200 ns edges, loads above
  3 mA and a short circuit at VOUT.
- Output noise at loads other than 3 mA, and with mismatch.
- External capacitance on VOUT, and ATEST loads other than 10 kohm and
  100 pF.
- Dropout below VIN 1.6 V, and the EN and TM thresholds between 0.3 and
  0.9 V.
- Layout parasitics of the blocks not drawn (bias, pass device, divider,
  output capacitor, test block), which carry estimated wire loads only. The
  control logic carries the wire loads of the flow's own extraction, and
  its routed block is not yet placed beside the analog blocks.
- The plots are without mismatch. Mismatch enters only the table's rows that
  ask for samples.
