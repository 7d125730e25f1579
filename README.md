# greenrail LDO

A capless low-dropout regulator, hard IP on IHP SG13G2. It supplies a 1.2 V
rail within 2% to the pixel column readout of an image sensor, from a raw
input of 1.6 to 3.6 V that slews at most 0.06 V/us while enabled, at 0 to
3 mA, over -40 to 125 C. Its only output capacitor is 100 pF of cap_cmim
inside the block. The loop is stabilised by hybrid-cascode compensation:
the NMOS and PMOS cascodes of the error amplifier's push-pull output branch
act as current buffers, and each carries part of the compensation
capacitance from VOUT into the pass gate ("Low-Dropout Regulators:
Hybrid-Cascode Compensation to Improve Stability in Nano-Scale CMOS
Technologies", Section II).

The whole regulator exists as transistor-level SPICE and is simulated in
ngspice at three corners with the kit's mismatch models. The error amplifier
and compensation core (`ldo_core`) is drawn, signed off on its own
configuration (see Drawn core below), and simulated from its extracted
netlist in every bench of `signoff/ldo.toml`. The other blocks are not drawn
yet and are simulated from their schematics. The control logic is written in
SystemVerilog, routed by the kit's OpenROAD flow, and simulated as the gates
that the flow placed. A Verilog-A model of the loop takes its parameters from
block runs at each corner and is held to the transistors' load-step
undershoot. The datasheet is [doc/datasheet.md](doc/datasheet.md).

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

## Results

From `.ci/run` on a clean clone with an empty HOME at commit a0cdf9b, which
runs `signoff run signoff/ldo.toml` and then `signoff run
signoff/ldo_core.toml` (three corners, 10 or 30 mismatch samples where a row
asks for them). Every bench simulates the extracted core, with its fingers
merged (see Drawn core), the control logic as the routed cells, and the
other blocks from their schematics. The model row compares the Verilog-A
model with the same transistors, the logic bench simulates the RTL, and the
flow rows come from the flow's routed design. `signoff/ldo.toml` ends
`SIGNOFF OPEN`, with the device-voltage and noise rows and the fault
`ien_width_as_current` open in `signoff/pending`, and
`signoff/ldo_core.toml` ends `SIGNOFF PASS`. The table is made by
`python3 doc/results.py CONFIG RUN_FOLDER "extracted core"` from each run's
`spec/values.csv` and `report.json`. Lowest and highest are taken over every
corner, supply and sample of a row, and for a 3-sigma row over the mean -3
and +3 sigma of each corner. Rows below the specification's are the
project's own (off state, late bias, TM edge, phase margin with the test
buffer on, device voltage, noise, fast load step, VIN slew, the model's
own undershoot and PSRR), and the last table is the core's own
configuration. In 58 of the 90 accuracy runs an operating point came from
ngspice's transient fallback, which the sign-off notes. The PSRR row at 1 MHz is the
specification's stretch row and is met, 23.4 to 25.7 dB over its 60 runs.

The planted faults stand in the run's `faults` group. All but one are caught:

| Fault | Slip | Caught by |
|---|---|---|
| `cc2_to_gate` | CC2 returned to GATE, drawn and extracted again | phase margin with the test buffer on, 33.6 degrees at tt, 3.6 V |
| `gate_capacitance_hertz` | the model bench reads GATE's capacitance with the frequency in hertz | model row, 98.2 to 112.2% |
| `ien_width_as_current` | the lower device of IEN's source in ldo_bias typed 5u wide, the current of its comment, in place of 20u | not caught: the model's own undershoot reached 157.6 mV at ff_hot at commit ada1441, 138.8 mV since the output branch went to B = 1.5, and the patched copy's model PSRR run does not regulate at tt and ff_hot; it stands in `signoff/pending` |
| `filter_cap_tenth` | the filter capacitor of ldo_ea's cascode gates typed 3.6u by 3.6u in place of 36u by 36u | the model's own PSRR at 1 MHz, 14.7, 14.9 and 13.8 dB at tt, ss_cold and ff_hot against 20 dB, in the faults group of the CI run at a3a54a2 (the transistors 13.1 to 15.4 dB, psrr bench on a patched clone, review table T1) |
| `buf_on_from_tm0` | BUF_ON taken from TM0 in the RTL | logic testbench, 36 failures |
| `cc2_plate_unwired` (core) | CC2's bottom plates left unwired in the layout | LVS |

| Requirement | Limit | Unit | Lowest | Where | Highest | Where | Status | From |
|---|---|---|---|---|---|---|---|---|
| Output within 1.2 V +2% over VIN 1.6 to 3.6 V and load 0 to 3 mA, mismatch 3 sigma | -2 to 2 | % | -0.87596 | ss_cold, 3sigma of 30 samples | 0.983 | ff_hot, 3sigma of 30 samples | met | extracted core |
| Output within 1.2 V -2% over VIN 1.6 to 3.6 V and load 0 to 3 mA, mismatch 3 sigma | -2 to 2 | % | -1.0888 | ss_cold, 3sigma of 30 samples | 0.67944 | ff_hot, 3sigma of 30 samples | met | extracted core |
| Phase margin from 0 mA (divider only) to 3 mA, extracted core | at least 45 | deg | 49.384 | ss_cold vdd=3.6 sample 10 | 73.42 | ff_hot vdd=3.6 sample 3 | met | extracted core |
| Undershoot for a 0.1 to 3 mA step with 1 us edges, extracted core | 0 to 150 | mV | 16.494 | ss_cold vdd=3.6 sample 6 | 29.678 | ff_hot vdd=1.6 sample 2 | met | extracted core |
| PSRR at 10 kHz and 3 mA, VIN 1.8 to 3.6 V | at least 40 | dB | 51.2 | ff_hot vdd=3.6 sample 10 | 69.516 | tt vdd=1.8 sample 3 | met | extracted core |
| PSRR at 1 MHz and 3 mA, VIN 1.8 to 3.6 V (stretch) | at least 20 | dB | 23.356 | ff_hot vdd=1.8 sample 10 | 25.729 | ss_cold vdd=3.6 sample 6 | met (stretch) | extracted core |
| Output within 2% of final from 20 us after enable, 0 mA, VIN 3.6 V | 0 to 2 | % | 3.0091e-06 | tt vdd=3.6 sample 4 | 8.7093e-05 | ss_cold vdd=3.6 sample 10 | met | extracted core |
| Output never above 1.32 V after enable, 0 mA, VIN 3.6 V | 0 to 1.32 | V | 1.2572 | ff_hot vdd=3.6 sample 5 | 1.2996 | ss_cold vdd=3.6 sample 4 | met | extracted core |
| Test-pin readout within 8 mV of the feedback node into 10 kohm and 100 pF, mismatch 3 sigma | -8 to 8 | mV | -3.1001 | ff_hot vdd=1.6, 3sigma of 30 samples | 3.3834 | ff_hot vdd=1.6, 3sigma of 30 samples | met | extracted core |
| Quiescent current at typical, divider included, VIN 1.6 to 3.6 V | 0 to 120 | uA | 97.702 | tt vdd=1.6 sample 2 | 104.34 | tt vdd=3.6 sample 8 | met | extracted core |
| Whole IP with its logic regulates through enable and every test mode, typical | 0 to 2 | % | 0.13183 | tt | 0.13183 | tt | met | extracted core |
| Whole IP with its logic regulates through enable and every test mode | 0 to 2 | % | 0.13183 | tt | 0.28491 | ss_cold | met | extracted core |
| On-chip test load of 3 mA, 10% | 2.7 to 3.3 | mA | 2.9859 | ss_cold | 3.0479 | ff_hot | met | extracted core |
| Phase margin of the test buffer into 10 kohm and 100 pF | at least 45 | deg | 65.802 | ff_hot vdd=3.6 | 72.025 | ss_cold vdd=3.6 | met | extracted core |
| Verilog-A model against transistors on load-step undershoot | 0 to 15 | % | 1.479 | tt | 2.594 | ff_hot | met | Verilog-A model against the transistors |
| Self-checking and reset bench of the control logic, failures | 0 to 0 |  | 0 | tt | 0 | tt | met | RTL in Icarus |
| Worst slack of the routed control logic at slow and fast corners, 5% derate | at least 0 | ns | 39.128 | tt | 39.128 | tt | met | routed netlist of the OpenROAD flow |
| Routing and DRC violations of the routed control logic | 0 to 0 |  | 0 | tt | 0 | tt | met | routed netlist of the OpenROAD flow |
| Output below 0.1 V with VIN up and EN at 0.3 V | at most 0.1 | V | 0.020549 | ff_hot vdd=3.6 | 0.024053 | ss_cold vdd=3.6 | met | extracted core |
| Output below 0.1 V while IBIAS has not arrived, EN high | at most 0.1 | V | 0.020542 | ff_hot vdd=3.6 | 0.024049 | ss_cold vdd=3.6 | met | extracted core |
| Output below 0.1 V while IBIAS has not arrived, EN low | at most 0.1 | V | 0.020541 | ff_hot vdd=3.6 | 0.024048 | ss_cold vdd=3.6 | met | extracted core |
| Output never above 1.32 V when IBIAS arrives 10 us after VIN, EN high | at most 1.32 | V | 1.2654 | ff_hot vdd=3.6 | 1.291 | ss_cold vdd=3.6 | met | extracted core |
| Output below 0.1 V after 20 us with EN at 0.3 V | at most 0.1 | V | 0.0030088 | ff_hot | 0.0099682 | ss_cold | met | extracted core |
| Output never above 1.32 V within 10 us of any TM edge, whole IP with its logic | at most 1.32 | V | 1.2108 | ss_cold | 1.2483 | ff_hot | met | extracted core |
| Phase margin from 0 mA (divider only) to 3 mA with the test buffer on (TM = 10), extracted core | at least 45 | deg | 50.069 | ss_cold tm1=0.9 vdd=3.6 | 73.547 | ff_hot tm1=0.9 vdd=3.6 | met | extracted core |
| Each device's largest terminal-to-terminal voltage through the function run (VDS, VGS, VGD, VSB, VDB; across two-terminal devices), the worst device | at most 3.6 | V | 1.6931 | ss_cold | 3.6202 | ff_hot | open, pending | extracted core |
| Output noise from 100 Hz to 1 MHz at 3 mA, bench reference through 10 kohm | at most 100 | uV | 116.85 | tt | 116.85 | tt | open, pending | extracted core |
| Output noise from 100 Hz to 1 MHz at 3 mA, no worse than before the noise work | at most 140.8 | uV | 102.06 | ss_cold | 102.06 | ss_cold | met | extracted core |
| Output noise from 100 Hz to 1 MHz at 3 mA, no worse than before the noise work | at most 202.39 | uV | 146.91 | ff_hot | 146.91 | ff_hot | met | extracted core |
| Output within 1.08 to 1.32 V for a 0.1 to 3 mA step with 200 ns edges, and back | 0 to 120 | mV | 53.385 | ss_cold vdd=3.6 | 93.027 | ff_hot vdd=1.6 | met | extracted core |
| Output within 1.2 V +/-2% while VIN moves from 1.8 to 3.6 V and back at 0.06 V/us (30 us edges), at 0 and 3 mA | 0 to 2 | % | 0.1365 | ff_hot edge=30u iload=3m vdd=3.6 | 1.5488 | ss_cold edge=30u iload=0 vdd=3.6 | met | extracted core |
| Undershoot of the Verilog-A model for the 0.1 to 3 mA step with 1 us edges, parameters from block runs at the corner | 0 to 150 | mV | 17.152 | ss_cold | 28.791 | ff_hot | met | Verilog-A model against the transistors |
| PSRR of the Verilog-A model at 1 MHz and 3 mA, parameters from block runs at the corner | at least 20 | dB | 24.85 | ss_cold | 25.81 | tt | met | Verilog-A model against the transistors |

| Requirement | Limit | Unit | Lowest | Where | Highest | Where | Status | From |
|---|---|---|---|---|---|---|---|---|
| Undershoot for a 0.1 to 3 mA step with 1 us edges, extracted core with the pass device and 100 pF in place | 0 to 150 | mV | 16.494 | ss_cold vdd=3.6 sample 6 | 29.678 | ff_hot vdd=1.6 sample 2 | met | extracted core |

## Quiescent budget

The specification allows 120 uA at typical and we aim at 110 uA. The table
gives each branch's share at tt, VIN 3.3 V, EN high and no load, averaged
from 35 to 40 us of the quiescent testbench on the schematic core, because
the extracted core renames its devices. `python3 doc/branch_currents.py`
prints it (commit 41f08d1).

| Branch | uA |
|---|---|
| Pass device: divider, control logic and the rest of VOUT's load | 40.6 |
| Stage 1 (XMP1, XMP2 on the 4 uA tail) | 4.0 |
| NMOS-side mirror (XMP3 into XMN3) | 2.0 |
| Output branch, mirrored part (XMPO) | 3.0 |
| Output branch, fixed source (XMPF) | 14.4 |
| Fixed sink reference (XMPR) | 14.4 |
| Bias units and cascode biases (XMPB, XMPCS, XMPCB) | 10.8 |
| ldo_bias, ldo_test and the level shifters (the rest) | 13.2 |
| Total from VIN | 102.2 |

## Pins

| Pin | Kind | Level | Function |
|---|---|---|---|
| VIN | supply | 1.6 to 3.6 V | raw input, slewing at most 0.06 V/us while enabled |
| GND | ground | 0 V | |
| VOUT | output | 1.2 V | regulated rail, 0 to 3 mA, 100 pF inside |
| VREF | analog input | 1.0 V | reference, from a 10 kohm source |
| IBIAS | analog input | 5 uA | bias current into the pin |
| EN | digital input | 1.2 V CMOS | high enables, high from 0.9 V and low below 0.3 V at any VIN |
| TM1, TM0 | digital input | 1.2 V CMOS | test mode: 01 turns on the 3 mA load, 10 the buffer to ATEST, 11 both |
| ATEST | analog output | | VFB through the unity-gain buffer, high impedance when it is off |

## Blocks

| Cell | File | Content |
|---|---|---|
| ldo_bias | `ip/ldo_bias.sp` | IBIAS diode (always on), self-cascode mirrors with their middle nodes held while disabled, EN receiver against a mirrored 1 uA, bias detect that keeps the regulator off until IBIAS flows, current-starved enables that ramp in 3 to 5 us |
| ldo_ea | `ip/ldo_ea.sp` | NMOS-input current-mode stage 1, push-pull output branch at B = 1.5 with the two current buffers and a replica-matched fixed 14 uA in each, and a 500 kohm, 2 pF filter on the PMOS buffer's gate bias that feeds VIN's ripple into GATE above about 140 kHz |
| ldo_hcc | `ip/ldo_hcc.sp` | CC1 (11 cmim units, 1.20 pF) to the NMOS buffer, CC2 (10 units, 1.09 pF) to the PMOS buffer, split by gm + gmb at the buffers' sources |
| ldo_core | `ip/ldo_core.sp` | ldo_ea and ldo_hcc, drawn by `layout/core.py` |
| ldo_pass | `ip/ldo_pass.sp` | sg13_hv PMOS, 480 um / 0.45 um |
| ldo_divider | `ip/ldo_divider.sp` | six identical 5 kohm rppd units, 5:1 |
| ldo_cout | `ip/ldo_cout.sp` | 27 cmim units of 50 x 50 um, typed out by `design/cout.py` |
| ldo_test | `ip/ldo_test.sp` | 3 mA load mirror that ramps on through an RC and off on a near-constant current, two-stage unity-gain buffer, level shifters behind an RC on each logic input |
| ldo_ctrl | `ip/ldo_ctrl.sp` | LOAD_ON = EN and TM0, BUF_ON = EN and TM1, from `rtl/ldo_ctrl.sv` through the kit's OpenROAD flow (`flow/run.py`), typed out with its extracted wire loads by `flow/to_spice.py`, kit cells on VOUT |
| ldo_top | `ip/ldo_top.sp` | instances only |
| model | `model/ldo.va` | Verilog-A for OpenVAF: limited stage-1 transconductance into its node, push-pull branch with both current buffers, CC1 and CC2, GATE's range, resistance and capacitance, pass-device law, divider and output capacitance |

The devices were sized from the gm/ID tables in `design/`, which
`design/gmid.py` makes with ngspice at tt (`design/gmid.png` shows the
curves). Junction areas come from the kit's MOS subcircuits, which compute
them when none are given. Internal nets of the blocks not yet drawn carry
estimated wire loads (`cparasitic`). The drawn core has none, since its
extracted netlist carries the wiring capacitance.

## Drawn core

`layout/core.py` draws `ldo_core` from the kit's PCells (nmosHV, pmosHV,
rppd, rhigh, ptap1, ntap1 and cmim). Each PCell is made on its own by KLayout's
Python module and flattened into a cell of our own name, and the script
places and wires them with gdstk. `make layout` writes
`build/gds/ldo_core.gds`, and `make plot` draws `doc/ldo_core.png` from it.

![ldo_core](doc/ldo_core.png)

The transistors stand in rows of multi-finger PCells, the NMOS rows above the
GND strap and the PMOS rows below the VIN strap, each row with its own tap
along its lower edge. Every gate net of a row has a Metal2 track below the
devices and every source and drain net one above them, and each track runs
right into a channel of vertical Metal3 buses, one for each net. The
capacitor array is placed right of the channel, so GATE and VOUT leave on the
right edge, towards the pass device and the 100 pF. The rppd resistors stand
upright above the capacitor array, between two ptap1 strips, and their nets
reach the channel on Metal4 tracks. The filter capacitor XCF sits between
the compensation array and the resistors, its Metal5 plate on GND and its
top plate reaching the VCPF bus through TopVia1.

Matched devices share one PCell and its diffusion, one unit of two fingers
on a shared drain at a time, and a unit whose source differs from its
neighbour's gets an active of its own. Every size of these groups is in the
table at the top of the script, which checks each device's width, length,
finger count and bulk against the schematic before it draws anything. The
schematic's `ng` is the drawn finger count, so the schematic and the
extracted netlist simulate the same fingers. A dummy finger has its gate,
drain and source on its row's source net, so LVS drops it.

The sources of XMPF and XMPR sit on Metal2 tracks of their own rows, which
carry no other current and join the VIN bus directly. The sources of XMNF and
XMND (SF and SD) run the same way to buses of their own and on to XRNF and
XRND, and each resistor returns to the GND bus on its own Metal4 track. XRNF
and XRND are each drawn as two 2 um units in parallel, which LVS merges into
the schematic's single 4 um device. The dummy units at the ends of their row
are rppd units with both heads on GND, which LVS drops.

D3, the input of the NMOS-side mirror, carries no current for about 0.5 us
at start-up, while CBN and VCN fall by about 1 V. In each row its Metal2
tracks lie next to the devices, with the supply's track beside them
(`SHIELDED` in the script), which keeps its coupling to either net under
1 fF.

| Group | Devices | Arrangement |
|---|---|---|
| Input pair | XM1, XM2 | two rows, AB over BA (common centroid), with dummies |
| Fixed sink and its replica | XMNF, XMND | four rows, FDFDF and DFDFD in turn, each unit on its own active, with dummies |
| Sink source resistors | XRNF, XRND | two 2 x 114 um rppd units each, F D D F, with dummies |
| Cascode-bias resistor | XRCB | one 0.5 x 80 um rppd unit beside the pair |
| Filter resistor | XRF1, XRF2 | two 0.5 x 92 um rhigh units in series through VCPM |
| Filter capacitor | XCF | one 36 x 36 um cmim |
| Fixed source and its replica | XMPF, XMPR | two rows, FRFRFRFRFR over RFRFRFRFRF, with dummies |
| Stage-1 loads and their copies | XMP1, XMP2, XMP3, XMPO | 1 2 3 O O O 3 2 1, with dummies |
| NMOS bias mirror | XMNB, XMT, XMNCS | 10, 8 and 5 units over two symmetric rows, with dummies |
| PMOS bias mirror | XMPB, XMPCS | B C B, with dummies |
| NMOS-side mirror | XMN3, XMNO | D O O O D, with dummies |
| Current buffers and replicas | XMNC with XMNDC, XMPC with XMPRC | side by side on separate actives, since their sources differ |
| CC1 and CC2 | 21 cmim units of 8.46 x 8.46 um | 11 and 10 units in three rows of seven, top plates joined on TopMetal1 |

| Port | Metal | Position |
|---|---|---|
| VIN | Metal2 | strap along the top edge |
| GND | Metal2 | strap along the bottom edge, the substrate tie net |
| INP, INN, IEN, IEP, ENA, ENB | Metal3 | bottom edge, at the ends of their channel buses |
| GATE | Metal2 | right edge, just above the GND strap |
| VOUT | TopMetal1 | right edge, at the capacitor array |

From `signoff run signoff/ldo_core.toml` in `.ci/run` at commit 0d0fa13
(SIGNOFF PASS, 113 s of its checks on 8 cores), on the extracted core with
the other blocks around it:

| Check | Result |
|---|---|
| DRC, the kit's KLayout main and extra rules | no violation |
| LVS | 63 devices and 10 ports match |
| Extraction | 2691 fF of wiring capacitance |
| Area (`ldo_core.area_um2`) | 45191 um2, 223.3 x 202.4 um |
| Undershoot for a 0.1 to 3 mA step, at most 150 mV | 16.5 to 29.7 mV over 60 runs, largest at ff_hot, 1.6 V, sample 2 |
| Planted layout fault (CC2's bottom plates left unwired) | caught by LVS |

| Corner | Undershoot at VIN 1.6 V | Undershoot at VIN 3.6 V |
|---|---|---|
| tt | 21.1 to 21.9 mV | 20.2 to 20.9 mV |
| ss_cold | 17.3 to 18.0 mV | 16.5 to 17.1 mV |
| ff_hot | 28.6 to 29.7 mV | 27.6 to 28.6 mV |

Each load step starts from a power-up transient, so no operating point of
these runs came from a fallback.

`make extract` runs Magic's extraction of the core through
`layout/extract.toml` and merges the parallel fingers of each device in it
(`layout/fingers.py`), and both configurations simulate that netlist. The
merge keeps every wiring capacitor and sums each device's widths and junction
areas, so a device simulates as the PSP model's own multi-finger device, and
its mismatch is drawn once for the whole device as in the schematic. It cuts
the core from 252 devices to 44 and a stability run to under a quarter of its time.
On the same mismatch-free runs at tt the merged and the unmerged netlists
gave phase margins within 0.1 degree and undershoots within 0.3%
(`signoff sim signoff/ldo.toml stability loadstep --corner tt --samples 0`
with and without the `extracted` key at commit 58ce49b).

While drawing, `signoff extract layout/extract.toml ldo_core` matches the
layout against the schematic in a few seconds, and
`signoff run signoff/ldo_core.toml --only drc,lvs,pex` adds DRC and
extraction.

## Model

`model/ldo.va` is a Verilog-A model of the loop and its load transients, in
continuous time only. Stage 1 is a tanh-limited transconductance into the
diode node's resistance and capacitance. The output branch has both current
buffers with their node capacitances and CC1 and CC2, and GATE has its knees
at either rail, its resistance and its capacitance. The pass device follows
an EKV-like law in VSG and VSD with its gate capacitances, and the divider
and the output capacitance close the loop. The cascode filter's feed-forward
from VIN into GATE enters as a transcapacitance `cff`, taken from the
core's AC run at 1 MHz. The circuit's path is not a pure capacitance (its
real part is 18 to 46% of its imaginary part at 1 MHz), so `cff` holds at
that frequency only. The bench prints the model's PSRR at 1 MHz beside
the parameters, 25.8, 24.9 and 25.1 dB at tt, ss_cold and ff_hot against
25.3, 22.9 and 24.9 dB on the transistors (commit 2dd46af, no mismatch,
each corner's own VIN).

The command bench `benches/model.py` takes every one of the 32 parameters
from runs of the blocks at the same corner and supply: a power-up transient
of ldo_core with its bias and GATE sweeps, AC runs from a nodeset of its
end, DC sweeps and AC of ldo_pass, the divider, the capacitors of the
extracted core and the loading of VOUT. It then runs the load step of the
loadstep bench, with its own sources, windows and measures, on the model and
on the transistors, and prints `undershoot_error_pct` with both undershoots
and the DC levels beside it. The planted fault
`tests/faults/gate_capacitance_hertz.patch` reads GATE's capacitance with
the frequency in hertz and must fail the model row. The own row
`model_undershoot_mv` judges the model's own undershoot against the
specification's 150 mV, and the circuit fault
`tests/faults/ien_width_as_current.patch`, a slip in ldo_bias that the
model's block runs follow, was aimed at it and is no longer caught (see the
fault table). The own row `model_psrr_1m_db` judges the model's ripple
rejection at 1 MHz against the specification's stretch row of 20 dB, and
the circuit fault `tests/faults/filter_cap_tenth.patch`, a slip in ldo_ea
that the model follows through its feed-forward from VIN into GATE, must
fail it.

## Control logic

`rtl/ldo_ctrl.sv` is the control logic: LOAD_ON = EN and TM0, BUF_ON = EN
and TM1, with EN low clearing both. The self-checking Icarus testbench
`tests/logic/ldo_ctrl_tb.sv`, run by `benches/logic.py`, walks every input
combination and every transition between them, and holds EN low with TM
unknown or floating, where both outputs must be a known 0. `flow/run.py`
takes the RTL through the kit's OpenROAD flow (`flow/config.mk`) to a routed
design, timed at the slow and fast Liberty corners with a 5% derate against
the 100 ns virtual clock of `flow/ldo_ctrl.sdc`, and prints the worst slack
and the routing and DRC violations. `flow/to_spice.py` types the routed
netlist out to `ip/ldo_ctrl.sp` with each net's capacitance from the flow's
SPEF, and `make generated` repeats both and compares. The routed design has
seven cells: a buffer on each input, the two AND cells and a buf_1 on each
output. Each output drives a 10 kohm rppd in the test block, behind which
600 fF slows the edge that reaches the level shifters. The planted fault
`tests/faults/buf_on_from_tm0.patch` takes BUF_ON from TM0 and must fail
the testbench.

## Running it

The project needs these tools, which CI finds on the machine:

- `signoff`, the sign-off command. Only a run that ends `SIGNOFF PASS` is
  signed off. While rows or parts stand in `signoff/pending`, a run ends
  `SIGNOFF OPEN`.
- ngspice 45 with the kit's OSDI models, and the IHP SG13G2 kit in
  `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with numpy, matplotlib, pytest and gdstk (`requirements.txt`,
  installed by the make targets), and KLayout's `klayout` module for the
  kit's PCells.
- Magic and netgen, which extract the drawn core through `signoff extract`.
- OpenVAF for the model, Icarus Verilog for the logic testbench, and Yosys,
  OpenROAD and the OpenROAD flow scripts (`$FLOW_HOME`) for the flow.
  `make tools` stops when one is missing, and `make sim-tools` when one of
  those that the function testbench needs is missing (ngspice, Magic, netgen,
  `signoff`, Python with the `klayout` module, and the kit).

Two commands do all the set-up on a fresh machine:

- `make sim` draws and extracts the core (`make extract`) and runs the
  function testbench at tt.
- `make check` runs the unit tests, remakes the generated files and compares
  them with the committed ones, draws the core, prints `signoff/pending` and
  runs `signoff run signoff/ldo.toml` and then
  `signoff run signoff/ldo_core.toml`.

CI (`.ci/run`) runs `make sim` and then `make check` on its clean clone.

On 8 cores the last `.ci/run`, at commit a0cdf9b, took 1525 s (25.4
minutes) and 167 minutes of CPU time (167 min 6 s, `user` of `time
.ci/run`): 1066 s for the specification rows and 188 s for the five planted
faults of `signoff/ldo.toml`, and 175 s for the core's own configuration.
The run at commit a3a54a2, before the VIN slew row, took 1136 s and 127
minutes of CPU time, with 812 s for the specification rows and 147 s for
the same five faults. The six runs of the VIN slew row took 44 to 51 s
each, and the faults, whose runs did not change between the two commits,
took 188 s against 147 s, so most of the rise came from the host.
The start-up and function decks run at a trtol of 1 (see the design
failures, convergence).

`make plots` runs the load-step, stability, PSRR, start-up and readout
testbenches at tt, ss_cold and ff_hot without mismatch and draws the
datasheet's plots (`doc/pm_load.png`, `doc/loadstep.png`, `doc/psrr.png`,
`doc/startup.png`, `doc/readout.png`, `doc/noise.png` and
`doc/fast_loadstep.png`), in about 4 minutes on 2 cores.

`make review` repeats the design runs of the review table
(`doc/design_review.rst`), and `make crossings` runs all twelve benches at the
five corner crossings outside CI; its last run's figures are in the review
table (R4).

## Open items

Every row not met, and every part not yet built, stands in
`signoff/pending` with its reason. Design failures met so far and their
fixes are in `doc/failures.rst`.
