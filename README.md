# greenrail LDO

A capless low-dropout regulator, hard IP on IHP SG13G2. It supplies a 1.2 V
rail within 2% to the pixel column readout of an image sensor, from a raw
input of 1.6 to 3.6 V, at 0 to 3 mA, over -40 to 125 C. Its only output
capacitor is 100 pF of cap_cmim inside the block. The loop is stabilised by
hybrid-cascode compensation: the NMOS and PMOS cascodes of the error
amplifier's push-pull output branch act as current buffers, and each carries
part of the compensation capacitance from VOUT into the pass gate ("Low-Dropout
Regulators: Hybrid-Cascode Compensation to Improve Stability in Nano-Scale CMOS
Technologies", Section II).

The whole regulator exists as transistor-level SPICE and is simulated in
ngspice at three corners with the kit's mismatch models. Nothing is drawn
yet, so every figure below comes from the schematic.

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

RESULTS_TABLE

## Pins

| Pin | Kind | Level | Function |
|---|---|---|---|
| VIN | supply | 1.6 to 3.6 V | raw input |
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
| ldo_bias | `ip/ldo_bias.sp` | IBIAS diode (always on), self-cascode mirrors, EN receiver against a mirrored 1 uA, bias detect that keeps the regulator off until IBIAS flows |
| ldo_ea | `ip/ldo_ea.sp` | NMOS-input current-mode stage 1, push-pull output branch with the two current buffers and a replica-matched fixed 14 uA in each |
| ldo_hcc | `ip/ldo_hcc.sp` | CC1 (0.98 pF) to the NMOS buffer, CC2 (0.76 pF) to the PMOS buffer, split by their gm |
| ldo_core | `ip/ldo_core.sp` | ldo_ea and ldo_hcc, the cell to be drawn |
| ldo_pass | `ip/ldo_pass.sp` | sg13_hv PMOS, 480 um / 0.45 um |
| ldo_divider | `ip/ldo_divider.sp` | six identical 5 kohm rppd units, 5:1 |
| ldo_cout | `ip/ldo_cout.sp` | 27 cmim units of 50 x 50 um, typed out by `design/cout.py` |
| ldo_test | `ip/ldo_test.sp` | ramped 3 mA load mirror, two-stage unity-gain buffer, level shifters |
| ldo_ctrl | `ip/ldo_ctrl.sp` | LOAD_ON = EN and TM0, BUF_ON = EN and TM1, kit AND cells on VOUT |
| ldo_top | `ip/ldo_top.sp` | instances only |

The devices were sized from the gm/ID tables in `design/`, which
`design/gmid.py` makes with ngspice at tt (`design/gmid.png` shows the
curves). Junction areas come from the kit's MOS subcircuits, which compute
them when none are given. Internal nets carry estimated wire loads
(`cparasitic`).

## Running it

The project needs these tools, which CI finds on the machine:

- `signoff`, the sign-off command. Only a run that ends `SIGNOFF PASS` is
  signed off. While rows or parts stand in `signoff/pending`, a run ends
  `SIGNOFF OPEN`.
- ngspice 45 with the kit's OSDI models, and the IHP SG13G2 kit in
  `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with numpy, matplotlib and pytest (`requirements.txt`, installed by
  the make targets).

Two commands do all the set-up on a fresh machine:

- `make sim` runs the function testbench at tt.
- `make check` runs the unit tests, remakes the generated files and compares
  them with the committed ones, prints `signoff/pending` and runs
  `signoff run signoff/ldo.toml`. This is what CI runs (`.ci/run`).

CI_TIME

`make review` repeats the design runs of the review table
(`doc/design_review.rst`), and `make crossings` runs the benches at the
corner crossings outside CI.

## Open items

Every row not met, and every part not yet built, stands in
`signoff/pending` with its reason. Design failures met so far and their
fixes are in `doc/failures.rst`.
