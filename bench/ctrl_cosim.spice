* Arcrest test controller on the transistors

.include spice/arcrest.spice

* Supply ramp through the rail's 1 Ohm
vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vdd 1

* Controller compiled by make cosim, with the tester's clock and start command inside
actrl [ readyd ] [ bgr_en inj_off s_ptat s_vbe s_vref busy done pass
+ c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 ] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/arcrest_ctrl_cosim.vvp"]

* READY into the controller at half the supply
aready [ ready ] [ readyd ] ready_in
.model ready_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* Controller outputs to the pins through two kit inverters on the rail and 1 kOhm
adrive [ bgr_en inj_off s_ptat s_vbe s_vref ] [ enlogic injlogic sptlogic svblogic svrlogic ] logic_out
.model logic_out dac_bridge out_low=0 out_high=1.2 t_rise=1n t_fall=1n
.subckt pin_driver in out vdd
xn1 mid in 0 0 sg13_lv_nmos w=1u l=0.13u
xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 drive mid 0 0 sg13_lv_nmos w=1u l=0.13u
xp2 drive mid vdd vdd sg13_lv_pmos w=2u l=0.13u
rout drive out 1k
.ends
xden enlogic en vdd pin_driver
xdinj injlogic injoff vdd pin_driver
xdspt sptlogic sptat vdd pin_driver
xdsvb svblogic svbe vdd pin_driver
xdsvr svrlogic svref vdd pin_driver

* Result bits to analog nodes for the measures
aresult [ done pass c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 ]
+ [ vdone vpass v11 v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0 ] result
.model result dac_bridge out_low=0 out_high=1

xdut vdd 0 en injoff sptat svbe svref vref ready test arcrest

* Loads
cvref vref 0 2p
ctest test 0 20p
rtest test 0 100meg
cready ready 0 50f

.save v(vdd) v(vref) v(ready) v(en) v(injoff) v(vdone) v(vpass)
+ v(v11) v(v10) v(v9) v(v8) v(v7) v(v6) v(v5) v(v4) v(v3) v(v2) v(v1) v(v0)
.tran 0.1u 60u 0 0.1u

.control
run

* Write the pin waveforms for the datasheet
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ctrl_cosim.dat v(vref) v(ready) v(en) v(injoff)

* Fail a transient that stopped early
let tend = time[length(time) - 1]
if tend lt 59.9e-6
  echo "error: the transient stopped at $&tend s"
  quit 1
end

* Preset each result so that a failed measure keeps an impossible value
let done_end = -1
let pass_end = -1
meas tran done_end find v(vdone) at=59.9u
meas tran pass_end find v(vpass) at=59.9u
if done_end lt 0.5
  echo "error: the controller has not finished its test by 60 us"
  quit 1
end

* Read the count from its bits
let weight = 2048
let count_end = 0
foreach bit 11 10 9 8 7 6 5 4 3 2 1 0
  let level = -1
  meas tran level find v(v$bit) at=59.9u
  if level lt 0
    echo "error: count bit $bit was not read"
    quit 1
  end
  if level gt 0.5
    let count_end = count_end + weight
  end
  let weight = weight/2
end

* Time from EN rising to READY rising, on the pins
let en_up = -1
let ready_up = -1
let supply_end = -1
meas tran supply_end find v(vdd) at=59.9u
let half = supply_end/2
meas tran en_up when v(en)=half rise=1 td=40u
meas tran ready_up when v(ready)=half rise=1 td=40u
let ready_us = (ready_up - en_up)*1e6
echo "EN released at $&en_up s, READY high at $&ready_up s"
echo "ready_us = $&ready_us"
echo "ctrl_pass = $&pass_end"
echo "ctrl_count = $&count_end"
.endc
.end
