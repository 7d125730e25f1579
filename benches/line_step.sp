* line_step: VIN moves from 1.8 V to {vdd} and back while the regulator regulates
.include ../ip/ldo_top.sp

* The run sets edge, the time of each VIN move, and iload, the DC load, with "at"
* Start of the rise, end of the rise, start of the fall, end of the run:
* 40 us of power-up and settling at 1.8 V, 30 us held at {vdd}, 30 us held
* at 1.8 V after the fall
.param t1=40u
.param t2={t1+edge}
.param t3={t2+30u}
.param t4={t3+edge}
.param tend={t4+30u}
.csparam t1={t1}
.csparam tend={tend}

* SOURCES
* As in the loadstep bench, the run starts from power-up with every node at
* zero; VIN comes up to 1.8 V from a stiff source and the load comes on at
* 5 us, once the output is on its way up.
VIN vin 0 pwl(0 0 2u 1.8 {t1} 1.8 {t2} {vdd} {t3} {vdd} {t4} 1.8)
VREFS vrefs 0 1.0
RREF vrefs vref 10k
CREF vref 0 1p                                  ; pin and wire
IBIAS 0 ibias 5u
RBIAS ibias 0 100meg
VEN ens 0 0.9
REN ens en 1k
VTM0 tm0s 0 0.3
RTM0 tm0s tm0 1k
VTM1 tm1s 0 0.3
RTM1 tm1s tm1 1k

* DUT
XDUT vin 0 vout vref ibias en tm1 tm0 atest ldo_top
RATEST atest 0 10k
CATEST atest 0 100p

ILOAD vout 0 pwl(0 0 5u 0 6u {iload})

* Every node is saved, for the device voltages that node_span.py reads
.control
tran 10n $&tend uic
write line_step.raw
* From 1 us before the rise to the end of the run
let tw = t1 - 1u
meas tran vout_max max v(vout) from=$&tw to=$&tend
meas tran vout_min min v(vout) from=$&tw to=$&tend
let up = (vout_max - 1.2) / 1.2 * 100
let down = (1.2 - vout_min) / 1.2 * 100
* The larger departure from 1.2 V, in percent of 1.2 V
if up > down
  echo "vout_band_pct = $&up"
else
  echo "vout_band_pct = $&down"
end
.endc
.end
