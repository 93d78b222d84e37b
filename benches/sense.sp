* sense bench
* ------------------------------------------------------------------------------
* sense.sp    sense-amplifier energy, timing and supply current
* ------------------------------------------------------------------------------

VDD  VDD  0 {vdd}
VDDL VDDL 0 {vdd}
VSS  VSS  0 0

* ==============================================================================
* Reads at 1, 9, 17 and 1025 ns, SAEB low for 4.5 ns in each
* ==============================================================================

* The first cycle reads 0 to set the output latch and is not measured. The
* read of 1 at 1025 ns follows 1 us with SAEB high after the read of 0. V_IN
* steps between the measured windows (8.5-16.0, 16.5-24.0 and 1024.5-1032.0
* ns), so that the balance loads' charge is left out of the amplifier's energy.
VSAEB SAEB 0 PWL(0        {vdd}  1.00n    {vdd}  1.05n    0  5.50n    0  5.55n    {vdd}
+                9.00n    {vdd}  9.05n    0     13.50n    0 13.55n    {vdd}
+               17.00n    {vdd} 17.05n    0     21.50n    0 21.55n    {vdd}
+             1025.00n    {vdd} 1025.05n  0   1029.50n    0 1029.55n  {vdd})
VVIN  VIN  0 PWL(0       0           8.20n  0           8.25n  {0.1*vdd}
+               16.20n   {0.1*vdd}  16.25n  0
+               24.20n   0          24.25n  {0.1*vdd})
VVREF VREF 0 {0.1*vdd}

XDUT VIN VREF SAEB DOUT DONE VDD VSS sense_amp
CL   DOUT VSS 10f

* ==============================================================================
* Replica of the output latch on its own supply
* ==============================================================================

* The copies give the replica the set and reset of the latch inside xdut, so
* VDDL draws what that latch draws from VDD.
ESET   SETR   0 xdut.ONEB  0 1
ERESET RESETR 0 xdut.ZEROB 0 1
XREP   SETR RESETR DOUTR VDDL VSS latch
CLR    DOUTR VSS 10f

* ==============================================================================
* Integration
* ==============================================================================

* The trapezoidal rule rings by about 1 uA on the supplies after every edge
* and swamps the settled currents, so Gear is used. The tight tolerances keep
* the figures within 1 % of a run at a 2 ps step while the quiet stretches
* take the 25 ps maximum step.
.option method=gear trtol=0.1 reltol=1e-4 chgtol=1e-16

.control
set num_threads=1

tran 2p 1032n 0 25p

* ==============================================================================
* Thresholds from the supply
* ==============================================================================

meas tran vsup find v(VDD) at=0.5n
let half = vsup / 2
let high = 0.9 * vsup

* ==============================================================================
* Data held by the latch at the end of each read
* ==============================================================================

meas tran dout_after_one     find v(DOUT) at=15.95n
meas tran dout_after_zero    find v(DOUT) at=23.95n
meas tran dout_after_standby find v(DOUT) at=1031.95n
let read_ok = (dout_after_one gt half) * (dout_after_zero lt half) * (dout_after_standby gt half)
print read_ok

* ==============================================================================
* Edges of the reads of 1 and 0
* ==============================================================================

* Each edge must lie in its own cycle, or the measure fails the run. The winner
* and DONE must cross while SAEB is low, and DOUT before the cycle ends.
meas tran saeb_one     when v(SAEB)=$&half      fall=1 from=8.9n  to=9.2n
meas tran saeb_end_one when v(SAEB)=$&half      rise=1 from=9.2n  to=14.0n
meas tran win_one      when v(xdut.one)=$&high  rise=1 from=8.9n  to=$&saeb_end_one
meas tran done_one     when v(DONE)=$&half      rise=1 from=8.9n  to=$&saeb_end_one
meas tran dout_one     when v(DOUT)=$&half      rise=1 from=8.9n  to=16.0n

meas tran saeb_zero     when v(SAEB)=$&half      fall=1 from=16.9n to=17.2n
meas tran saeb_end_zero when v(SAEB)=$&half      rise=1 from=17.2n to=22.0n
meas tran win_zero      when v(xdut.zero)=$&high rise=1 from=16.9n to=$&saeb_end_zero
meas tran done_zero     when v(DONE)=$&half      rise=1 from=16.9n to=$&saeb_end_zero
meas tran dout_zero     when v(DOUT)=$&half      fall=1 from=16.9n to=24.0n

let done_one_ns  = 1e9 * (done_one - saeb_one)
let done_zero_ns = 1e9 * (done_zero - saeb_zero)
let dout_one_ns  = 1e9 * (dout_one - saeb_one)
let dout_zero_ns = 1e9 * (dout_zero - saeb_zero)

* ==============================================================================
* Edges of the read after standby
* ==============================================================================

* A meas result keeps seven digits, which near 1 us is 1 ps, so these edges
* are read on a clock that starts at 1 us.
let late_clock = time - 1e-6
meas tran saeb_late find late_clock when v(SAEB)=$&half fall=1 from=1024.9n to=1025.2n
meas tran done_late find late_clock when v(DONE)=$&half rise=1 from=1024.9n to=1029.5n
meas tran dout_late find late_clock when v(DOUT)=$&half rise=1 from=1024.9n to=1032.0n

let done_standby_ns = 1e9 * (done_late - saeb_late)
let dout_standby_ns = 1e9 * (dout_late - saeb_late)

* ==============================================================================
* Energy per read without the output latch
* ==============================================================================

* Each window runs over the whole cycle, decision and reset. A driver pays VDD
* times the charge it puts into SAEB on the rising edge and nothing on the
* falling one.
meas tran supply_one_q     integ i(VDD)   from=8.5n     to=16.0n
meas tran supply_zero_q    integ i(VDD)   from=16.5n    to=24.0n
meas tran supply_standby_q integ i(VDD)   from=1024.5n  to=1032.0n
meas tran saeb_one_q       integ i(VSAEB) from=13.4n    to=16.0n
meas tran saeb_zero_q      integ i(VSAEB) from=21.4n    to=24.0n
meas tran saeb_standby_q   integ i(VSAEB) from=1029.4n  to=1032.0n
meas tran latch_one_q      integ i(VDDL)  from=8.5n     to=16.0n
meas tran latch_zero_q     integ i(VDDL)  from=16.5n    to=24.0n
meas tran latch_standby_q  integ i(VDDL)  from=1024.5n  to=1032.0n

* The latch's input gate charge stays in the amplifier's figure, because
* xdut's inverters drive it and the replica's copies do not draw from VDDL.
let latch_one_fj      = -1e15 * vsup * latch_one_q
let latch_zero_fj     = -1e15 * vsup * latch_zero_q
let latch_standby_fj  = -1e15 * vsup * latch_standby_q
let energy_one_fj     = -1e15 * vsup * (supply_one_q + saeb_one_q) - latch_one_fj
let energy_zero_fj    = -1e15 * vsup * (supply_zero_q + saeb_zero_q) - latch_zero_fj
let energy_standby_fj = -1e15 * vsup * (supply_standby_q + saeb_standby_q) - latch_standby_fj

* ==============================================================================
* Supply current in standby and after the decision
* ==============================================================================

* Averages are taken as the integral over the window's length, because avg
* stretches its window to the time point after the end.
meas tran standby_q integ i(VDD) from=824.5n to=1024.5n
let idd_na = -1e9 * standby_q / 200e-9

* From 2 ns after the later of the winner reaching 90 % and DOUT crossing
* half the supply, to 0.1 ns before SAEB rises. The start is looked up on the
* time axis no later than 0.2 ns before SAEB rises, because ngspice integrates
* an empty window to 0 without failing.
let clock = time
let settled_one   = win_one * (win_one ge dout_one) + dout_one * (win_one lt dout_one)
let settled_zero  = win_zero * (win_zero ge dout_zero) + dout_zero * (win_zero lt dout_zero)
let on_from_one   = settled_one + 2e-9
let on_from_zero  = settled_zero + 2e-9
let on_end_one    = saeb_end_one - 0.1e-9
let on_end_zero   = saeb_end_zero - 0.1e-9
let on_last_one   = saeb_end_one - 0.2e-9
let on_last_zero  = saeb_end_zero - 0.2e-9
meas tran on_start_one  when clock=$&on_from_one  from=8.9n  to=$&on_last_one
meas tran on_start_zero when clock=$&on_from_zero from=16.9n to=$&on_last_zero
meas tran on_one_q      integ i(VDD) from=$&on_start_one  to=$&on_end_one
meas tran on_zero_q     integ i(VDD) from=$&on_start_zero to=$&on_end_zero
let idd_on_one_na  = -1e9 * on_one_q / (on_end_one - on_start_one)
let idd_on_zero_na = -1e9 * on_zero_q / (on_end_zero - on_start_zero)

* ==============================================================================
* Worst of the reads
* ==============================================================================

let energy_pair = energy_one_fj * (energy_one_fj ge energy_zero_fj) + energy_zero_fj * (energy_one_fj lt energy_zero_fj)
let energy_fj   = energy_pair * (energy_pair ge energy_standby_fj) + energy_standby_fj * (energy_pair lt energy_standby_fj)
let done_pair   = done_one_ns * (done_one_ns ge done_zero_ns) + done_zero_ns * (done_one_ns lt done_zero_ns)
let done_ns     = done_pair * (done_pair ge done_standby_ns) + done_standby_ns * (done_pair lt done_standby_ns)
let dout_pair   = dout_one_ns * (dout_one_ns ge dout_zero_ns) + dout_zero_ns * (dout_one_ns lt dout_zero_ns)
let dout_ns     = dout_pair * (dout_pair ge dout_standby_ns) + dout_standby_ns * (dout_pair lt dout_standby_ns)
let idd_on_na   = idd_on_one_na * (idd_on_one_na ge idd_on_zero_na) + idd_on_zero_na * (idd_on_one_na lt idd_on_zero_na)

print energy_fj energy_one_fj energy_zero_fj energy_standby_fj
print latch_one_fj latch_zero_fj
print dout_ns dout_one_ns dout_zero_ns dout_standby_ns
print done_ns done_one_ns done_zero_ns done_standby_ns
print idd_na idd_on_na
.endc
.end
