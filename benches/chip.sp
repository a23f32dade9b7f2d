ember_mixer whole circuit: search, hand-over, conversion
.include $ROOT/top/ember_mixer.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/tester.spice

* supplies and reference
Vcc vcc 0 {vdd}
Vlogic vdd 0 {vlogic}
Iref 0 iref 50u
* start the reference diode near its VBE; from 0 V its self-heating term goes NaN at some corners
.nodeset v(iref)=0.78

* RF terminated during the search, then -30 dBm at 28 GHz in mission mode from 66.5 ns
Xdut rf_p rf_n lo_p lo_n if_p if_n iref clk rst_n trim_en code0 code1 code2 code3 code4 code5
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code5 trim_done trim_sat vcc vdd 0 ember_mixer
Xrf rf_p rf_n diff_source dbm=-30 freq=28e9 delay=66.5n
Xlo lo_p lo_n diff_source dbm=0 freq=27e9
Xload if_p if_n if_load
Xtester clk rst_n trim_en code0 code1 code2 code3 code4 code5
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code5 tester

* trapezoidal steps of at most 3 ps, checked against gear, reltol 1e-4 and 1 ps by make solver-check
* default sparse solver: with KLU the operating point failed at 85 C, 2.625 V with bcs resistors
.option method=trap reltol=1e-3 rshunt=1e9
.save v(if_p) v(if_n) v(trim_done) v(trim_sat) v(trim_code0) v(trim_code1) v(trim_code2) v(trim_code3) v(trim_code4) v(trim_code5)
.tran 3p 69.5n 0 3p
.control
* keep the usual truncation tolerance
* ngspice lowers trtol from 7 to 1 in any deck with XSPICE instances. At 1, the LO's edges
* forced steps near 2 ps and 30% of the time points were rejected.
set xtrtol=7

* run the transient in stages so the log shows where it is
* A stage resumes only when the one before reached its end, since resume after a failed
* transient starts a new one from the operating point.
echo "progress: LO on, settling until the first clock edge at 5 ns"
stop when time > 5n
run
let reached = time[length(time) - 1]
if reached gt 4.9e-9
  echo "progress: pass A of the search, 5 ns to 33 ns"
  delete all
  stop when time > 33n
  resume
end
let reached = time[length(time) - 1]
if reached gt 32.9e-9
  echo "progress: pass B of the search, 33 ns to 61 ns"
  delete all
  stop when time > 61.5n
  resume
end
let reached = time[length(time) - 1]
if reached gt 61.4e-9
  echo "progress: hand-over, mission offset from 65.5 ns, RF on at 66.5 ns"
  delete all
  resume
end
echo "progress: transient done, reading the search result"

* read the result before the hand-over
meas tran done find v(trim_done) at=63n
meas tran sat find v(trim_sat) at=63n
let code = 0
let weight = 1
foreach bit trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_code5
  meas tran level find v($bit) at=63n
  if level gt 0.5
    let code = code + weight
  end
  let weight = weight * 2
end
echo "found_code = $&code"
let done_flag = done gt 0.5
echo "search_done = $&done_flag"
let sat_flag = sat gt 0.5
echo "search_sat = $&sat_flag"
* write the IF only when the search has finished, so an unfinished search gives no figure
if done gt 0.5
  set wr_singlescale
  set wr_vecnames
  linearize v(if_p) v(if_n)
  wrdata chip.txt v(if_p) v(if_n)
end
.endc
.end
