* offset bench
* ------------------------------------------------------------------------------
* offset.sp    sense-amplifier trip point, one mismatch sample per run
* ------------------------------------------------------------------------------

.param idraw=0

VDD VDD 0 {vdd}
VSS VSS 0 0

* ==============================================================================
* Phases: precharge, share 0.4-0.9 ns, evaluate 1.0-2.0 ns, sense from 2.1 ns
* ==============================================================================

VPCH  PCH  0 PWL(0 {vdd} 0.30n {vdd} 0.35n 0)
VPCHB PCHB 0 PWL(0 0 0.30n 0 0.35n {vdd})
VCS   CS   0 PWL(0 0 0.40n 0 0.45n {vdd} 0.90n {vdd} 0.95n 0)
VCSB  CSB  0 PWL(0 {vdd} 0.40n {vdd} 0.45n 0 0.90n 0 0.95n {vdd})
VSAEB SAEB 0 PWL(0 {vdd} 2.10n {vdd} 2.15n 0)

* ==============================================================================
* Sharing capacitor: the dummy bitline, precharged to VDD
* ==============================================================================

XPC  VREF PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25
CCS  VREF VSS 14.5f

* ==============================================================================
* Group under test: bitline, V_IN reset, share switch and its dummies
* ==============================================================================

* The bitline is the capacitance measured on the extracted array (14.2 fF at
* tt). The share row is not drawn yet, so its switch is a kit device here with
* dummies sized so that V_REF lands within a few mV of V_IN at tt.
CBL  VIN VSS 14.2f
XRS  VIN PCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSW  VIN CS VREF VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XD1  VIN CSB VIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD2  VREF CSB VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDUT VIN VREF SAEB DOUT DONE VDD VSS sense_amp

* trip search: a small current drawn from V_IN during evaluate
IDRAW VIN 0 PWL(0 0 1.0n 0 1.01n {idraw} 2.0n {idraw} 2.01n 0)

* ==============================================================================
* The other seven groups, lumped
* ==============================================================================

* Seven bitlines with their switches share one node. Their amplifiers fire
* with the one under test, so the P4 gates on V_REF and the input gates on
* the lumped node see copies of its tail and input drains, labelled in the
* amplifier's top cell.
ET   TC   0 xdut.T  0 1
EXA  XAC  0 xdut.XA 0 1
EXB  XBC  0 xdut.XB 0 1
CBLX VINX VSS 99.4f
XRSX VINX PCH VSS VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.15
XSWX VINX CS VREF VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15
XD1X VINX CSB VINX VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.15
XD2X VREF CSB VREF VSS sky130_fd_pr__nfet_01v8 w=2.20 l=0.15
XP4A XBC VREF TC VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25
XP4B XBC VREF TC VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25
XP4C XBC VREF TC VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25
XP4D XBC VREF TC VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25
XP4E XBC VREF TC VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25
XP4F XBC VREF TC VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25
XP4G XBC VREF TC VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25
XINX XAC VINX TC VDD sky130_fd_pr__pfet_01v8 w=14 l=0.25
* the seven amplifiers' own wiring on V_REF and V_IN, 2.16 and 6.71 fF each
* in the extracted sense_amp, and their seven balance loads each
CRX  VREF VSS 15.1f
CIX  VINX VSS 47.0f
XBLX VDD VINX VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=0.25

.control
set num_threads=1

* ==============================================================================
* V_CS: nothing drawn, so V_IN reads 1
* ==============================================================================

tran 5p 4.1n
meas tran vsup find v(VDD) at=0.1n
let half = vsup / 2
set half = $&half
meas tran vcs find v(VIN) at=2.1n
meas tran vref find v(VREF) at=2.1n
let vref_vin_mv = 1000 * (vref - vcs)
print vref_vin_mv
set vcs = $&vcs
let one = v(xdut.one)[length(v(xdut.one)) - 1] - v(xdut.zero)[length(v(xdut.zero)) - 1] gt $half
set one0 = $&one

* ==============================================================================
* Bisection on the drawn current, 7 steps
* ==============================================================================

set low = 0
set high = 16e-6
set vlow = $vcs
set vhigh = 0
set found_low = $one0
set found_high = 0
repeat 7
  let mid = ($low + $high) / 2
  set mid = $&mid
  alterparam idraw = $mid
  reset
  tran 5p 4.1n
  meas tran vsae find v(VIN) at=2.1n
  let one = v(xdut.one)[length(v(xdut.one)) - 1] - v(xdut.zero)[length(v(xdut.zero)) - 1] gt $half
  if one
    set low = $mid
    set vlow = $&vsae
  else
    set high = $mid
    set vhigh = $&vsae
    set found_high = 1
  end
end

* A bracket that never closed leaves the trip undecided, so the run is voided
* by a measure that cannot succeed rather than given a bound.
if $found_low = 0
  meas tran unclosed when v(VDD)=-1
  let offset_frac = unclosed
else
  if $found_high = 0
    meas tran unclosed when v(VDD)=-1
    let offset_frac = unclosed
  else
    let offset_frac = (($vlow + $vhigh) / 2 - $vcs / 2) / $vcs
  end
end
let vcs_v = $vcs
print vcs_v offset_frac
.endc
.end
