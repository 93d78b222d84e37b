# KIMLO

KIMLO is a Python layout-primitive library for the SKY130 process and a low-power charge-sharing mask ROM (CS-ROM) built from it. The macro `csrom_32x32` holds 128 words of 8 bits in an array of 32 word lines by 32 bitlines. Each read shares the charge of one dummy bitline, precharged to VDD, with the eight selected bitlines, so a bitline swings by about 0.2 V instead of the full supply. Every device is an `nfet_01v8` or `pfet_01v8` of the kit, drawn by the project's own code with `klayout.db`. The design is described in the architecture of the CS-ROM, and the method follows "A Low Power ROM Using a Single Charge Sharing Capacitor and Hierarchical Bit Line" (section II.1).

## 1. Status

The cells drawn so far are listed below. Everything not yet built or met is listed in `signoff/pending`, which CI prints.

| cell | contents | sign-off |
|---|---|---|
| rom_cell | diffusion-programmed NOR cell pair on one bitline, a transistor for every bit, the source of a stored 1 left floating | LVS and extraction on its own, with its two VSS lines and the substrate joined by the level above. On its own it passes every DRC rule but Magic's latch-up rule LU.2, because the pair holds no tap. LU.2 holds inside rom_tile_32x4 and rom_array_32x32 and stays open in `signoff/pending` for the lone cell. |
| dummy_column | all-zero dummy bitline with its gates tied to VSS | LVS and extraction on its own, with its VSS strip and the substrate joined by the level above. Its DRC on its own is as rom_cell's, open for LU.2 alone. |
| rom_tile_32x4 | 32 rows by 4 bitlines and one dummy bitline, programmed from `rom/tile_32x4.hex`, with a p-tap run | DRC, LVS, extraction |
| rom_tile_32x4_inverted | the same tile with every bit inverted, for the comparison of bitline loads | DRC, LVS, extraction |
| array_strap | VSS strap between two groups of the array: word lines in poly, an li and met1 VSS strip, a p-tap at each pair boundary | DRC and extraction on its own. Signoff's LVS refuses a cell with no device, so `make wires` checks its ports in its place and its LVS row stays open in `signoff/pending`. |
| rom_array_32x32 | the macro's array: 32 word lines by 32 bitlines in 8 groups of 4 with a strap before each, the straps joined by two met2 VSS rails, and the dummy bitline, programmed from `rom/csrom_32x32.hex` | DRC, LVS, extraction, contents check |
| ptap_ring | p-tap guard ring of any size, tap, li and met1 closed all round | not signed off on its own, because a cell with no device has no LVS to run. It is checked in DRC and LVS inside sense_amp and by the ring check. |
| nwell_ring | n-tap ring of any size in an n-well that also covers its inside | not signed off on its own, because a cell with no device has no LVS to run. It is checked in DRC and LVS inside matched_pair and by the ring check. |
| matched_pair | the sense amplifier's PMOS input quad, A B B A in one row with a dummy at each end, inside an nwell_ring | DRC, LVS, extraction, ring check |
| latch | set-reset output stage holding DOUT, from the static gates of `kimlo/cells/logic.py` | DRC, LVS, extraction |
| sense_amp | dual-reference PMOS current latch that cuts itself off: tail, matched pair, cross-coupled PMOS and NMOS with their resets, V_IN balance loads, an inverter on each output, the completion output DONE and the output latch, inside a ptap_ring | DRC, LVS, extraction, ring check, output balance, offset, delay and standby rows; its energy row is not met yet |
| precharge_row | a pulldown to VSS on every bitline under the gate line of its column, and the PMOS that precharges the dummy bitline from VDDCS, for 8 groups | DRC, LVS, extraction |
| column_mux | an NMOS pass gate from every bitline to its group's V_IN under the gate line of its column, for 8 groups | DRC, LVS, extraction |
| column_mux_tg | the same mux with a PMOS beside every pass gate, a transmission gate for the full-swing reference macro | DRC, LVS, extraction |
| share_row | per group the share switch from V_IN to V_REF with a dummy on each side and the V_IN reset, for 8 groups | DRC, LVS, extraction |
| read_slice | one group of the array with its dummy bitline, the three rows, seven replicas of P4 on V_REF and one sense_amp, with V_IN and V_REF as ports | DRC, LVS, extraction, and the read path rows at tt, ss_cold and ff_hot |
| address_register | seven static master-slave flip-flops capturing A[6:0] at the rising edge of CLK, each with Q and QB | DRC, LVS, extraction |
| predecoder | the conventional static predecoder, A[3:2] to PA0 to PA3 and A[6:4] to PB0 to PB7, each line driven by a two-finger inverter | DRC, LVS, extraction |
| crp_predecoder | the predecoder's decode with a recycling driver on each PA line: a two-finger inverter, and a switch island that joins a changing line to the group's BUSA for one inverter delay; the PB lines keep the conventional inverter | DRC, LVS, extraction, the decode row at every corner and the fault crp_lines_swapped; its saving and settling rows are not met (out of reach, `doc/crp.rst`) |
| row_decoder | a NAND of PA and PB for each of the 32 word lines, four to a gate row in the array's pitch | DRC, LVS, extraction |
| wordline_driver | per group of four word lines a NAND of PB and WLE, an inverter onto the group's WLEN, and a line cell for each word line that follows WLEN while its DB line is low | DRC, LVS, extraction |
| row_path | the register, predecoder, decoder and drivers joined to rom_array_32x32, each part on a supply of its own, with WL0 to WL31 labelled | DRC, LVS, extraction, and the decode rows at tt; its delay row is not met yet |

The measured bitline capacitance and the budget are in `doc/budget.rst`, the design-review findings in `doc/design_review.rst`, and the record of the CRP's saving in `doc/crp.rst`.

## 2. Tools

The build needs Python 3.11 or newer with its venv module, ngspice, Magic and Netgen, and the SKY130 kit under `$PDK_ROOT`. `make` and `make test` make the virtual environment `.venv` themselves when it is missing. They create it with `python3 -m venv` and install `pytest` and `klayout` into it with pip, and every target then takes its Python from `.venv` (`make PYTHON=python3` runs another interpreter instead). On Debian and Ubuntu the venv module needs the python3-venv package, and make stops with a message that names it when `.venv` cannot be created. Sign-off needs the `signoff` command, which judges what the project builds and builds nothing itself. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has every failure on the pending list, and a row of `signoff/pending` stays open until its check passes.

## 3. Commands

The two commands below build the cells and test them.

| command | action |
|---|---|
| `make` | makes `.venv` if it is missing and writes every GDS, netlist and pin list into `build/` |
| `make test` | makes `.venv` if it is missing and runs `make build`, `make budget`, `make contents`, `make rings`, `make wires`, `make balance`, the unit tests and `signoff run signoff/csrom.toml` |

`make budget` extracts the tile and the inverted tile, measures every bitline by a current ramp in ngspice at tt, ss_cold and ff_hot, fails when the two tiles differ by more than 2 % or a line leaves 0.7 to 1.3 of its hand count, and prints the sharing voltage and bitline energy that follow (about one core-minute). `make contents` extracts `rom_array_32x32` and runs `rules/array_contents.py`, which rebuilds every bit from the transistors of the extracted netlist and fails unless all 1,024 match the contents file through the address mapping of `kimlo.contents.place`. The array's contents come from `rom/csrom_32x32.hex`, written by `rom/sine.py`; `make CONTENTS=FILE build contents` programs and checks another file of 128 hex words of 8 bits, and a file with a bad digit, another word count or a word wider than 8 bits is refused before anything is written. `make rings` runs `rules/guard_rings.py`, which fails unless every ptap_ring and nwell_ring in the built sense amplifier and matched pair is a closed loop of tap, contacts and first metal, and every sense amplifier and matched pair sits inside its ring. `make wires` runs `rules/wire_nets.py` on `array_strap`, which fails unless every port of its pin list is labelled on a net of its own, every word line crosses the strap from its left edge to its right edge, and every tap lies on VSS. `make balance` extracts `sense_amp` and runs `rules/output_balance.py`, which fails when the wiring capacitance of its two outputs ZERO and ONE differs by more than 0.1 fF. The sign-off run measures the sense amplifier's offset with `benches/offset.sp`, 50 mismatch samples at each of tt, ss_cold, ff_cold and ff_hot, and its energy per decision, SAEB to DOUT and standby current with `benches/sense.sp` at tt, ss_cold and ff_hot. It reads the extracted `read_slice` with `benches/read_path.sp` at tt, ss_cold and ff_hot, three reads with a change of column select before each, and holds V_CS, V_REF less V_IN after the share and the data read; the post script `benches/read_path.py` prints the VDDCS energy over the hand value of `kimlo/analysis.py`. It runs `benches/crp.sp`, written by `benches/crp_deck.py`, at every locked corner, the conventional predecoder and `crp_predecoder` each on its own copy of the extracted `row_decoder` through a walk of 32 reads and 32 fixed random reads; the post script `benches/crp.py` prints each predecoder's energy per read, the savings, the settling of the lines and the wrong lines. `make cbl-array` measures five lines of the array at tt and is not part of CI. `.ci/run` installs only the system packages that are missing (ngspice, Magic, netgen-lvs, and python3-venv when `python3 -m venv` cannot work). It then checks that `signoff` is on the path and `PDK_ROOT` is set, and runs `make test`.
