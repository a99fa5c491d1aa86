Ideal closed loop with a 2 ns reference phase step

.param fref = 50e6
.param fvco = 1e9
.param vlock = 0.9
.param kvco = 140e6
.param icp = 55u
.param rfilter = 30k
.param cfilter1 = 13.6p
.param cfilter2 = 0.70p
.param tstep = 0.4u
.param tphase = 2n
.param tstop = 2u

* REFERENCE
* Edges at 10.26 ns + k / fref meet the divider's first rising output, which
* comes 20 ps of bridge and divider delay after the oscillator edge at
* 10.25 ns. From tstep the edges come tphase early (a positive phase step).
* Both trains are low at tstep, so the switch between them is clean.
Vrefearly refearly 0 pulse(0 1 {10.26n - tphase} 1p 1p 5n {1 / fref})
Vreflate reflate 0 pulse(0 1 10.26n 1p 1p 5n {1 / fref})
Bref ref 0 v = time < tstep ? v(reflate) : v(refearly)
Aref [ref] [ref_d] bridge_in

* PHASE DETECTOR
Ahigh high pullup
Alow low pulldown
Aup high ref_d low reset up upb flop
Adn high div_d low reset dn dnb flop
Areset [up dn] reset reset_gate

* PUMP AND FILTER
Apump [up dn] [up_a dn_a] bridge_out
Bpump 0 vctrl i = icp * (v(up_a) - v(dn_a))
Rfilter vctrl vmid {rfilter}
Cfilter1 vmid 0 {cfilter1}
Cfilter2 vctrl 0 {cfilter2}

* OSCILLATOR
* The phase node integrates only the deviation from fvco, in cycles, so it
* stays small and keeps its accuracy over a long run. The bridge fires at the
* first time point past a crossing. Cvco makes the truncation error control
* put short steps on every edge of vco, which keeps the edge error below 1 ps
* while the rest of the cycle takes 50 steps.
Bphase 0 phase i = kvco * (v(vctrl) - vlock)
Cphase phase 0 1
Rphase phase 0 1e15
Bvco vco 0 v = 0.5 + 0.5 * tanh(30 * sin(2 * pi * (fvco * time + v(phase) - 0.25)))
Cvco vco 0 1n
Avco [vco] [vco_d] bridge_in

* DIVIDER
* A start count of 10 puts the first rising output on the 11th oscillator
* edge (10.25 ns), in line with the reference.
Adiv vco_d div_d divider

* OBSERVATION
Aprobe [ref_d div_d] [ref_a div_a] bridge_out

.model bridge_in adc_bridge(in_low = 0.5 in_high = 0.5 rise_delay = 10p fall_delay = 10p)
.model bridge_out dac_bridge(out_low = 0 out_high = 1 t_rise = 1p t_fall = 1p)
.model pullup d_pullup(load = 0)
.model pulldown d_pulldown(load = 0)
.model flop d_dff(clk_delay = 10p set_delay = 10p reset_delay = 10p rise_delay = 10p fall_delay = 10p ic = 0)
.model reset_gate d_and(rise_delay = 200p fall_delay = 200p)
.model divider d_fdiv(div_factor = 20 high_cycles = 10 i_count = 10 rise_delay = 10p fall_delay = 10p)

.ic v(vctrl) = 0.9 v(vmid) = 0.9 v(phase) = 0

.options method=trap
.tran 20p 2u

.control
run
wrdata loop_ideal.data v(ref_a) v(div_a) v(vctrl)
let steps = length(time)
echo "@fig steps $&steps"
.endc

.end
