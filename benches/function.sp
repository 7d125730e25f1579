* function: whole regulator through enable and every test mode
.include ../ip/ldo_top.sp

* SOURCES
* The run starts from power-up with every node at zero, because the enable
* latches give the operating point more than one solution.
* EN and TM swing between 0.3 V and 0.9 V, the guaranteed input levels.
VIN vin 0 pwl(0 0 5u {vdd})
VREFS vrefs 0 1.0
RREF vrefs vref 10k
CREF vref 0 1p                                  ; pin and wire
IBIAS 0 ibias 5u
RBIAS ibias 0 100meg
VEN ens 0 pwl(0 0.3 10u 0.3 10.01u 0.9 80u 0.9 80.01u 0.3)
REN ens en 1k
VTM0 tm0s 0 pwl(0 0.3 30u 0.3 30.01u 0.9 40u 0.9 40.01u 0.3 55u 0.3 55.01u 0.9 68u 0.9 68.01u 0.3)
RTM0 tm0s tm0 1k
VTM1 tm1s 0 pwl(0 0.3 40u 0.3 40.01u 0.9 68u 0.9 68.01u 0.3)
RTM1 tm1s tm1 1k

* DUT
XDUT vin 0 vout vref ibias en tm1 tm0 atest ldo_top
RATEST atest 0 10k
CATEST atest 0 100p

* The power-up transient stopped at VREF with "timestep too small" in a few
* runs at the default trtol of 7.
.option trtol=1

.control
tran 20n 100u uic

* Every node is kept, since the spread of all node voltages bounds each device's voltages
write function.raw
let err = abs(v(vout) - 1.2) / 1.2 * 100

* SETTLED WINDOWS
meas tran err_idle max err from=25u to=30u
meas tran err_load max err from=37u to=40u
meas tran err_buf max err from=50u to=55u
meas tran err_both max err from=63u to=68u
meas tran err_back max err from=75u to=80u

* DISABLED STATE
meas tran vout_before max v(vout) from=5u to=10u
meas tran vout_after find v(vout) at=100u
meas tran ibias_before find v(ibias) at=9.9u
meas tran ena_before find v(xdut.ena) at=9.9u

* TEST LOAD FROM THE SUPPLY STEP
meas tran iin_idle avg i(vin) from=27u to=30u
meas tran iin_load avg i(vin) from=37u to=40u
let test_load = (iin_idle - iin_load) * 1000

* DIPS AT THE TM EDGES
meas tran vmin_tm01 min v(vout) from=30u to=40u
meas tran vmin_tm10 min v(vout) from=40u to=55u
meas tran vmin_tm11 min v(vout) from=55u to=68u
meas tran vmax_tm00 max v(vout) from=68u to=80u

* EXTREMES WITHIN 10 US OF EACH TM EDGE
meas tran high_tm01 max v(vout) from=30u to=40u
meas tran high_tm10 max v(vout) from=40u to=50u
meas tran high_tm11 max v(vout) from=55u to=65u
meas tran high_tm00 max v(vout) from=68u to=78u
meas tran low_tm01 min v(vout) from=30u to=40u
meas tran low_tm10 min v(vout) from=40u to=50u
meas tran low_tm11 min v(vout) from=55u to=65u
meas tran low_tm00 min v(vout) from=68u to=78u
let tm_peak = max(max(high_tm01, high_tm10), max(high_tm11, high_tm00))
let tm_low = min(min(low_tm01, low_tm10), min(low_tm11, low_tm00))

* A regulator that does not turn off fails here, whatever its windows show
let worst = max(max(max(err_idle, err_load), max(err_buf, err_both)), err_back)
if vout_before > 0.1 | vout_after > 0.1
  let worst = 100
end
echo "vout_error_pct = $&worst"
echo "test_load_ma = $&test_load"
echo "vout_before_en_v = $&vout_before"
echo "vout_end_of_disable_v = $&vout_after"
echo "ibias_before_en_v = $&ibias_before"
echo "ena_before_en_v = $&ena_before"
let dip01 = (1.2 - vmin_tm01) * 1000
let dip10 = (1.2 - vmin_tm10) * 1000
let dip11 = (1.2 - vmin_tm11) * 1000
let peak00 = (vmax_tm00 - 1.2) * 1000
echo "dip_tm01_mv = $&dip01"
echo "dip_tm10_mv = $&dip10"
echo "dip_tm11_mv = $&dip11"
echo "peak_tm00_mv = $&peak00"
echo "vout_tm_peak_v = $&tm_peak"
echo "vout_tm_low_v = $&tm_low"
.endc
.end
