Trimmed reference: taps, code step, wake-up and standby
* SUPPLIES
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}

* CONTROLS
* Codes: 0 while waking, 15 at 125 ns, 0 at 185 ns, then 1 to 15 every 60 ns from 305 ns.
* EN rises at 5 ns and falls at 1205 ns.
Ven en_drive 0 pwl(0 0 5n 0 5.1n {vdd} 1205n {vdd} 1205.1n 0)
Vtrim0 trim0_drive 0 pwl(0 0 125n 0 125.1n {vdd} 185n {vdd} 185.1n 0 305n 0 305.1n {vdd} 365n {vdd} 365.1n 0 425n 0 425.1n {vdd} 485n {vdd} 485.1n 0 545n 0 545.1n {vdd} 605n {vdd} 605.1n 0 665n 0 665.1n {vdd} 725n {vdd} 725.1n 0 785n 0 785.1n {vdd} 845n {vdd} 845.1n 0 905n 0 905.1n {vdd} 965n {vdd} 965.1n 0 1025n 0 1025.1n {vdd} 1085n {vdd} 1085.1n 0 1145n 0 1145.1n {vdd})
Vtrim1 trim1_drive 0 pwl(0 0 125n 0 125.1n {vdd} 185n {vdd} 185.1n 0 365n 0 365.1n {vdd} 485n {vdd} 485.1n 0 605n 0 605.1n {vdd} 725n {vdd} 725.1n 0 845n 0 845.1n {vdd} 965n {vdd} 965.1n 0 1085n 0 1085.1n {vdd})
Vtrim2 trim2_drive 0 pwl(0 0 125n 0 125.1n {vdd} 185n {vdd} 185.1n 0 485n 0 485.1n {vdd} 725n {vdd} 725.1n 0 965n 0 965.1n {vdd})
Vtrim3 trim3_drive 0 pwl(0 0 125n 0 125.1n {vdd} 185n {vdd} 185.1n 0 725n 0 725.1n {vdd})
Ren en_drive en 1k
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 trim3_drive trim3 1k

* REFERENCE
Xdut trim0 trim1 trim2 trim3 en vref vdd 0 eggbit_reference

* VREF LOAD
* 16 column references sampling the bus (PRE_B low), each REFC carrying its
* wire and a comparator in reset, the other input on a precharged RBL.
Xrefc0 0 0 vref refc0 vdd_load 0 eggbit_refc
Cwire_refc0 refc0 0 15f
Xload0 refc0 vdd_load 0 load_p0 load_n0 vdd_load 0 eggbit_sense
Xrefc1 0 0 vref refc1 vdd_load 0 eggbit_refc
Cwire_refc1 refc1 0 15f
Xload1 refc1 vdd_load 0 load_p1 load_n1 vdd_load 0 eggbit_sense
Xrefc2 0 0 vref refc2 vdd_load 0 eggbit_refc
Cwire_refc2 refc2 0 15f
Xload2 refc2 vdd_load 0 load_p2 load_n2 vdd_load 0 eggbit_sense
Xrefc3 0 0 vref refc3 vdd_load 0 eggbit_refc
Cwire_refc3 refc3 0 15f
Xload3 refc3 vdd_load 0 load_p3 load_n3 vdd_load 0 eggbit_sense
Xrefc4 0 0 vref refc4 vdd_load 0 eggbit_refc
Cwire_refc4 refc4 0 15f
Xload4 refc4 vdd_load 0 load_p4 load_n4 vdd_load 0 eggbit_sense
Xrefc5 0 0 vref refc5 vdd_load 0 eggbit_refc
Cwire_refc5 refc5 0 15f
Xload5 refc5 vdd_load 0 load_p5 load_n5 vdd_load 0 eggbit_sense
Xrefc6 0 0 vref refc6 vdd_load 0 eggbit_refc
Cwire_refc6 refc6 0 15f
Xload6 refc6 vdd_load 0 load_p6 load_n6 vdd_load 0 eggbit_sense
Xrefc7 0 0 vref refc7 vdd_load 0 eggbit_refc
Cwire_refc7 refc7 0 15f
Xload7 refc7 vdd_load 0 load_p7 load_n7 vdd_load 0 eggbit_sense
Xrefc8 0 0 vref refc8 vdd_load 0 eggbit_refc
Cwire_refc8 refc8 0 15f
Xload8 refc8 vdd_load 0 load_p8 load_n8 vdd_load 0 eggbit_sense
Xrefc9 0 0 vref refc9 vdd_load 0 eggbit_refc
Cwire_refc9 refc9 0 15f
Xload9 refc9 vdd_load 0 load_p9 load_n9 vdd_load 0 eggbit_sense
Xrefc10 0 0 vref refc10 vdd_load 0 eggbit_refc
Cwire_refc10 refc10 0 15f
Xload10 refc10 vdd_load 0 load_p10 load_n10 vdd_load 0 eggbit_sense
Xrefc11 0 0 vref refc11 vdd_load 0 eggbit_refc
Cwire_refc11 refc11 0 15f
Xload11 refc11 vdd_load 0 load_p11 load_n11 vdd_load 0 eggbit_sense
Xrefc12 0 0 vref refc12 vdd_load 0 eggbit_refc
Cwire_refc12 refc12 0 15f
Xload12 refc12 vdd_load 0 load_p12 load_n12 vdd_load 0 eggbit_sense
Xrefc13 0 0 vref refc13 vdd_load 0 eggbit_refc
Cwire_refc13 refc13 0 15f
Xload13 refc13 vdd_load 0 load_p13 load_n13 vdd_load 0 eggbit_sense
Xrefc14 0 0 vref refc14 vdd_load 0 eggbit_refc
Cwire_refc14 refc14 0 15f
Xload14 refc14 vdd_load 0 load_p14 load_n14 vdd_load 0 eggbit_sense
Xrefc15 0 0 vref refc15 vdd_load 0 eggbit_refc
Cwire_refc15 refc15 0 15f
Xload15 refc15 vdd_load 0 load_p15 load_n15 vdd_load 0 eggbit_sense
* VREF route across 16 columns, about 100 um of metal 2
Cwire vref 0 20f

.control
save v(vref) v(vdd) v(en) v(trim0) i(vdd)
tran 0.2n 1400n
meas tran supply_v avg v(vdd) from=250n to=300n
let half_supply = supply_v / 2

* Settling times run from the 50% point of a TRIM or EN pin, so they include the decoder.
* The run starts in standby, so VREF wakes from the level that leakage left it at.

* WAKE-UP AT CODE 0
meas tran wake_final_v find v(vref) at=125n
meas tran en_rise_s when v(en)=$&half_supply rise=1
let wake_deviation = abs(v(vref) - wake_final_v)
meas tran wake_done_s when wake_deviation=1m fall=last from=5n to=124n
let t_wake_ns = (wake_done_s - en_rise_s) * 1e9

* CODE 15 TO 0
meas tran step_start_v find v(vref) at=185n
meas tran step_final_v find v(vref) at=305n
meas tran trim_fall_s when v(trim0)=$&half_supply fall=1 from=180n
let tau_edge = step_final_v + (step_start_v - step_final_v) * exp(-1)
meas tran tau_done_s when v(vref)=$&tau_edge fall=1 from=185n
let tau_ns = (tau_done_s - trim_fall_s) * 1e9
let step_deviation = abs(v(vref) - step_final_v)
meas tran settle_done_s when step_deviation=1m fall=last from=185n to=305n
let t_settle_ns = (settle_done_s - trim_fall_s) * 1e9

* TAPS
let tap = vector(16)
let code = 0
while code < 16
  let sample = 305e-9 + code * 60e-9
  meas tran tap_v find v(vref) at=$&sample
  let tap[code] = tap_v
  let code = code + 1
end
let ideal = supply_v * (1 - 0.0115 * (15 - vector(16)))
let error_mv = (tap - ideal) * 1000
let code = 0
while code < 16
  let code_error = error_mv[code]
  echo "code $&code tap error $&code_error mV"
  let code = code + 1
end
let tap_error_mv = vecmax(abs(error_mv))
let steps_mv = (tap[1,15] - tap[0,14]) * 1000
let step_mv = mean(steps_mv)
let step_min_mv = vecmin(steps_mv)
let step_max_mv = vecmax(steps_mv)

* ONE-CODE STEPS
let t_step_settle_ns = 0
let code = 1
while code < 16
  let step_time = 305e-9 + (code - 1) * 60e-9
  let window_end = step_time + 59e-9
  let final = tap[code]
  meas tran edge_s when v(trim0)=$&half_supply cross=1 from=$&step_time
  let deviation = abs(v(vref) - final)
  meas tran done_s when deviation=1m fall=last from=$&step_time to=$&window_end
  let settle_ns = (done_s - edge_s) * 1e9
  if settle_ns > t_step_settle_ns
    let t_step_settle_ns = settle_ns
  end
  let code = code + 1
end

* CURRENTS
meas tran supply_a avg i(vdd) from=250n to=300n
let i_string_ua = -supply_a * 1e6
let p_string_uw = i_string_ua * supply_v
meas tran standby_a avg i(vdd) from=1300n to=1400n
let i_standby_na = -standby_a * 1e9
meas tran standby_vref_v find v(vref) at=1400n

echo "step_mv = $&step_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "tap_error_mv = $&tap_error_mv"
echo "i_string_ua = $&i_string_ua"
echo "p_string_uw = $&p_string_uw"
echo "tau_ns = $&tau_ns"
echo "t_settle_ns = $&t_settle_ns"
echo "t_step_settle_ns = $&t_step_settle_ns"
echo "t_wake_ns = $&t_wake_ns"
echo "i_standby_na = $&i_standby_na"
.endc
.end
