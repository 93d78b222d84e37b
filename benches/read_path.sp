* read path bench
* ------------------------------------------------------------------------------
* read_path.sp    one group's read path through three reads
* ------------------------------------------------------------------------------

VDD   VDD   0 {vdd}
VDDCS VDDCS 0 {vdd}
VDDX  VDDX  0 {vdd}
VSS   VSS   0 0

* ==============================================================================
* Reads of BL2 row 1, BL0 row 5 and BL3 row 2 at 1, 8 and 15 ns
* ==============================================================================

* column select, changed while PCH is high
VY0   Y0   0 PWL(0 0      8.00n 0      8.05n {vdd} 15.00n {vdd} 15.05n 0)
VY2   Y2   0 PWL(0 0      1.00n 0      1.05n {vdd}  8.00n {vdd}  8.05n 0)
VY3   Y3   0 PWL(0 0     15.00n 0     15.05n {vdd})

* pulldowns, only the selected column's released
VPD0  PD0  0 PWL(0 {vdd}  8.30n {vdd}  8.35n 0     13.20n 0     13.25n {vdd})
VPD1  PD1  0 {vdd}
VPD2  PD2  0 PWL(0 {vdd}  1.30n {vdd}  1.35n 0      6.20n 0      6.25n {vdd})
VPD3  PD3  0 PWL(0 {vdd} 15.30n {vdd} 15.35n 0     20.20n 0     20.25n {vdd})

* precharge, share and sense
VPCH  PCH  0 PWL(0        {vdd}  1.30n {vdd}  1.35n 0      6.20n 0      6.25n {vdd}
+                 8.30n  {vdd}  8.35n 0     13.20n 0     13.25n {vdd}
+                15.30n  {vdd} 15.35n 0     20.20n 0     20.25n {vdd})
VPCHB PCHB 0 PWL(0        0      1.30n 0      1.35n {vdd}  6.20n {vdd}  6.25n 0
+                 8.30n  0      8.35n {vdd} 13.20n {vdd} 13.25n 0
+                15.30n  0     15.35n {vdd} 20.20n {vdd} 20.25n 0)
VCS   CS   0 PWL(0        0      1.40n 0      1.45n {vdd}  1.90n {vdd}  1.95n 0
+                 8.40n  0      8.45n {vdd}  8.90n {vdd}  8.95n 0
+                15.40n  0     15.45n {vdd} 15.90n {vdd} 15.95n 0)
VCSB  CSB  0 PWL(0        {vdd}  1.40n {vdd}  1.45n 0      1.90n 0      1.95n {vdd}
+                 8.40n  {vdd}  8.45n 0      8.90n 0      8.95n {vdd}
+                15.40n  {vdd} 15.45n 0     15.90n 0     15.95n {vdd})
VSAEB SAEB 0 PWL(0        {vdd}  3.60n {vdd}  3.65n 0      6.10n 0      6.15n {vdd}
+                10.60n  {vdd} 10.65n 0     13.10n 0     13.15n {vdd}
+                17.60n  {vdd} 17.65n 0     20.10n 0     20.15n {vdd})

* word lines
VWL1  WL1  0 PWL(0 0      2.00n 0      2.05n {vdd}  3.50n {vdd}  3.55n 0)
VWL5  WL5  0 PWL(0 0      9.00n 0      9.05n {vdd} 10.50n {vdd} 10.55n 0)
VWL2  WL2  0 PWL(0 0     16.00n 0     16.05n {vdd} 17.50n {vdd} 17.55n 0)

* ==============================================================================
* Slice under test
* ==============================================================================

XDUT VSS WL1 WL2 VSS VSS WL5 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+    VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+    PD0 PD1 PD2 PD3 Y0 VSS Y2 Y3 PCH PCHB CS CSB SAEB VIN VREF TR XR
+    DOUT DONE VDD VDDCS VSS read_slice
CL   DOUT VSS 10f

* The seven P4 replicas in the slice take the tail and drain of its own
* amplifier, so that V_REF is kicked as by eight amplifiers firing together.
ETR  TR   0 xdut.x1.t  0 1
EXR  XR   0 xdut.x1.xb 0 1

* ramp for the capacitance that shares, during the first evaluate
IRAMP 0     RAMP PWL(0 0 2.30n 0 2.31n 2u 2.80n 2u 2.81n 0)
VRAMP RAMP  VIN  0

* ==============================================================================
* The other seven groups, lumped, on their own controls and supply
* ==============================================================================

* The lumped bitline stands for the selected one of each group, so its pass
* gate stays on while the slice's column select changes in precharge. It has
* no cells, so the lumped V_IN holds V_CS through every evaluate.
VYX   YX   0 {vdd}
VPDX  PDX  0 PWL(0        {vdd}  1.30n {vdd}  1.35n 0      6.20n 0      6.25n {vdd}
+                 8.30n  {vdd}  8.35n 0     13.20n 0     13.25n {vdd}
+                15.30n  {vdd} 15.35n 0     20.20n 0     20.25n {vdd})
VPCHX PCHX 0 PWL(0        {vdd}  1.30n {vdd}  1.35n 0      6.20n 0      6.25n {vdd}
+                 8.30n  {vdd}  8.35n 0     13.20n 0     13.25n {vdd}
+                15.30n  {vdd} 15.35n 0     20.20n 0     20.25n {vdd})
VCSX  CSX  0 PWL(0        0      1.40n 0      1.45n {vdd}  1.90n {vdd}  1.95n 0
+                 8.40n  0      8.45n {vdd}  8.90n {vdd}  8.95n 0
+                15.40n  0     15.45n {vdd} 15.90n {vdd} 15.95n 0)
VCSBX CSBX 0 PWL(0        {vdd}  1.40n {vdd}  1.45n 0      1.90n 0      1.95n {vdd}
+                 8.40n  {vdd}  8.45n 0      8.90n 0      8.95n {vdd}
+                15.40n  {vdd} 15.45n 0     15.90n 0     15.95n {vdd})

* Seven interior bitlines of the extracted 32x32 array at tt, 14.19 fF each,
* and 0.85 fF each of wiring in the precharge row and the mux, the mean of
* the four bitlines of the extracted read_slice over their array lines.
CBLX  BLX  VSS  105.3f

* Each finger is a 0.42 um device with 0.265 um end diffusions, close to
* the 0.265 to 0.325 um of the drawn rows. The share switch and the V_IN
* dummy take the share row's gate lengths.
XYX   BLX  YX   VINX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=7
+     ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XYOX  VINX VSS  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=21
+     ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XPDX  BLX  PDX  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=7
+     ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XRSX  VINX PCHX VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=7
+     ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XSWX  VINX CSX  VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.175 m=14
+     ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XD1X  VINX CSBX VINX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.195 m=7
+     ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XD2X  VREF CSBX VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=7
+     ad=0.1113 as=0.1113 pd=1.37 ps=1.37

* Seven amplifiers' P1 and P2 see the copies of the slice's tail and input
* drain, and their balance loads sit on VDDX.
EXA   XAC  0    xdut.x1.xa 0 1
XINX  XAC  VINX TR   VDDX sky130_fd_pr__pfet_01v8 w=14 l=0.25
XBLX  VDDX VINX VDDX VDDX sky130_fd_pr__pfet_01v8 w=49 l=0.25

* Wiring of the seven groups. V_REF: each amplifier's 2.16 fF in the
* extracted sense_amp and 0.84 fF of rail and riser per group in the
* extracted 8-group share_row. V_IN: each amplifier's 6.71 fF and the 1.92 fF
* more that V_IN carries in the extracted read_slice.
CRX   VREF VSS  21.0f
CIX   VINX VSS  60.4f

* ==============================================================================
* Integration
* ==============================================================================

* The trapezoidal rule at the 25 ps maximum step puts V_REF less V_IN 4 mV
* away from a run at a 2 ps step, so Gear is used. With the tight tolerances
* every figure lies within 0.2 % of that run.
.option method=gear trtol=0.1 reltol=1e-4 chgtol=1e-16

.control
set num_threads=1

tran 2p 22.4n 0 25p

meas tran vsup find v(VDD) at=0.5n
let half  = vsup / 2
let start = 0.9 * vsup

* ==============================================================================
* Data held at the end of each sense
* ==============================================================================

meas tran dout_read0 find v(DOUT) at=6.1n
meas tran dout_read1 find v(DOUT) at=13.1n
meas tran dout_read2 find v(DOUT) at=20.1n
let errors = (dout_read0 le half) + (dout_read1 gt half) + (dout_read2 le half)

* ==============================================================================
* Sharing voltage and the read of 0
* ==============================================================================

* Each edge must lie in its own cycle, or the measure fails the run.
meas tran vin_sense1  find v(VIN)  when v(SAEB)=$&start fall=1 from=17.5n to=17.7n
meas tran vin_sense0  find v(VIN)  when v(SAEB)=$&start fall=1 from=10.5n to=10.7n
meas tran vin_share1  find v(VIN)  at=15.98n
meas tran vref_share1 find v(VREF) at=15.98n
meas tran vin_share0  find v(VIN)  at=8.98n
meas tran vref_share0 find v(VREF) at=8.98n

let vcs_v        = vin_sense1
let vcs_share_v  = vin_share1
let vin0_frac    = vin_sense0 / vcs_v
let vref_vin0_mv = 1000 * (vref_share0 - vin_share0)
let vref_vin1_mv = 1000 * (vref_share1 - vin_share1)
let vref_vin_mv  = vref_vin0_mv * (abs(vref_vin0_mv) ge abs(vref_vin1_mv)) + vref_vin1_mv * (abs(vref_vin0_mv) lt abs(vref_vin1_mv))

* ==============================================================================
* Capacitance that shares
* ==============================================================================

* A V_IN that does not rise under the ramp leaves no capacitance, so the run
* is voided by a measure that cannot succeed rather than given a figure.
meas tran ramp_q     integ i(VRAMP) from=2.25n to=2.85n
meas tran ramp_start find v(VIN) at=2.25n
meas tran ramp_end   find v(VIN) at=2.85n
let ramp_rise = ramp_end - ramp_start
if ramp_rise le 0
  meas tran unmoved when v(VDD)=-1
  let c_share_ff = unmoved
else
  let c_share_ff = 1e15 * ramp_q / ramp_rise
end

* ==============================================================================
* Supply energy per read, 8.35-15.35 ns for 0 and 15.35-22.35 ns for 1
* ==============================================================================

meas tran vddcs_read0_q integ i(VDDCS) from=8.35n  to=15.35n
meas tran vddcs_read1_q integ i(VDDCS) from=15.35n to=22.35n
meas tran vdd_read0_q   integ i(VDD)   from=8.35n  to=15.35n
meas tran vdd_read1_q   integ i(VDD)   from=15.35n to=22.35n

let e_vddcs0_fj = -1e15 * vsup * vddcs_read0_q
let e_vddcs1_fj = -1e15 * vsup * vddcs_read1_q
let e_vdd0_fj   = -1e15 * vsup * vdd_read0_q
let e_vdd1_fj   = -1e15 * vsup * vdd_read1_q
let e_vddcs_fj  = e_vddcs0_fj * (e_vddcs0_fj ge e_vddcs1_fj) + e_vddcs1_fj * (e_vddcs0_fj lt e_vddcs1_fj)
let e_vdd_fj    = e_vdd0_fj * (e_vdd0_fj ge e_vdd1_fj) + e_vdd1_fj * (e_vdd0_fj lt e_vdd1_fj)

* ==============================================================================
* Control lines in the read of 1
* ==============================================================================

* Each window runs from just before the line rises to just before it falls,
* or to the end of the read. A driver pays VDD times the charge it puts into
* the line while it is high and nothing on the falling edge.
meas tran y_q    integ i(VY3)   from=14.95n to=22.35n
meas tran pd_q   integ i(VPD3)  from=20.15n to=22.35n
meas tran pch_q  integ i(VPCH)  from=20.15n to=22.35n
meas tran pchb_q integ i(VPCHB) from=15.25n to=20.20n
meas tran cs_q   integ i(VCS)   from=15.35n to=15.90n
meas tran csb_q  integ i(VCSB)  from=15.85n to=22.35n
meas tran wl_q   integ i(VWL2)  from=15.95n to=17.50n
meas tran saeb_q integ i(VSAEB) from=20.05n to=22.35n

let e_y_fj    = -1e15 * vsup * y_q
let e_pd_fj   = -1e15 * vsup * pd_q
let e_pch_fj  = -1e15 * vsup * pch_q
let e_pchb_fj = -1e15 * vsup * pchb_q
let e_cs_fj   = -1e15 * vsup * cs_q
let e_csb_fj  = -1e15 * vsup * csb_q
let e_wl_fj   = -1e15 * vsup * wl_q
let e_saeb_fj = -1e15 * vsup * saeb_q

print errors vcs_v vcs_share_v vin0_frac
print vref_vin_mv vref_vin0_mv vref_vin1_mv
print c_share_ff
print e_vddcs_fj e_vddcs0_fj e_vddcs1_fj
print e_vdd_fj e_vdd0_fj e_vdd1_fj
print e_y_fj e_pd_fj e_pch_fj e_pchb_fj e_cs_fj e_csb_fj e_wl_fj e_saeb_fj
.endc
.end
