# rosum

## 1. Library

rosum is a library of standard cells for IHP SG13G2 that abut and route with sg13g2_stdcell. It uses the same 3.78 um template and 0.48 um site, with rails and pins on Metal1. The central cells are the low-cost approximate full adders LCAFA1 to LCAFA4 of "Design of Low-Cost Approximate CMOS Full Adders" (Yan et al., ISCAS 2023), in which transmission gates are steered by the carry input and its complement. Exact full adders, an XOR, a half adder and a majority cell are placed beside them, so that an exact bit can be replaced by an approximate one cell for cell.

Every cell is generated in Python with klayout.db from one rule table (tech/sg13g2_rules.toml). No PCell and no kit cell is used. A finger may be as wide as the kit's own (PMOS 1.12 um with Activ from 2.06 to 3.18 um, NMOS 0.74 to 0.88 um), and the template leaves room for 1.24 um PMOS and 0.96 um NMOS. A wider finger stops the generator with a message that names the cell, the device and the room left. A wider device is written NET*k at its gate in both strips and drawn as k fingers that share their source and drain, so that L NET*2 R becomes L NET R NET L. Its width entry, keyed at the first finger, is the whole device's, and each finger takes its share. The fingers' gates are joined in poly across the channel, on the lower lane where both rows take the same gate net and on both lanes where they differ, with a stub to any finger placed against the rail. A device of an even count ends on its first diffusion, so it must end its strip or stand before a break. A finger narrower than a contact (Cnt.a and two Cnt.c, 0.30 um), a width or place keyed at a later finger, or counts that differ between the rows stop the generator with a message that names the cell and the device. A source or drain that joins an output or a supply carries a column of contacts that fills it at the Cnt.a and Cnt.b pitch. An internal node may carry fewer, down to one, set by a count in the description's fill entry, so that Metal1 can pass over the rest of its diffusion. A count on an output or supply node, or one larger than the diffusion holds, stops the generator with a message that names the cell.

## 2. Set-up

The whole set-up is two commands, run from the repository's root with PDK_ROOT pointing at the folder that holds ihp-sg13g2:

    make
    make test

`make` generates the GDS and LEF of every cell in build/, writes the extracted netlists, characterises the cells, places and routes the allcells block and writes the datasheet in build/doc. FLOW_HOME must point at the OpenROAD flow scripts. `make test` rebuilds these, runs the pytest tests, the second simulation of the characteriser and the whole sign-off, and prints signoff/pending. `make clean` removes build/.

## 3. Sign-off

The project needs the `signoff` command installed on the machine. `make test` runs `signoff run signoff/rosum.toml`, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending, which is the one list of what is not met. `make test` passes on OPEN, but a release is cut only with SIGNOFF PASS and an empty list. SIGNOFF FAIL makes `make test` fail, as a failing pytest test does.

CI runs `bash .ci/run` in a fresh clone. Its latest run, on 2026-12-20 on a machine of 8 cores in a clone of commit deafcfc with an empty HOME and the shared folder beside it, took 27 min 19 s, of which the allcells flow took 84 s. It ended SIGNOFF OPEN, with lock, lef, original, rebuilt, liberty, lvs, pex, drc, logic, arcs, routed, abutment and faults passing and spec open on the eight width rows that signoff/pending lists: seven targets missed, and rosum_fa_2's, which the LEF meets but the bounding-box figure of the spec check does not. Every other spec row passed, the state rows among them. pytest ran 428 tests, all passing. The rebuilt check held the committed LEF, Liberty, Verilog, benches, load, drive and state rows, datasheet and plots equal to those that the run rebuilt. Goals was not applicable, because no goal has a bound. signoff/pending still lists every cell, fault, test and study of the specification that is not built, so no release is cut. The script installs pytest and matplotlib (and make or patch where they are missing), stops with a message that names any missing tool or kit, and then runs `make test`.

The faults check plants each fault of the specification in a copy of the project and holds the named check to failing on it. tests/faults/lcafa2_swap_ab.patch swaps pins A and B in the layout description of rosum_lcafa2_1, and tests/faults/lcafa2_swap_c.patch swaps the C and Cn gate nets of the transmission gate that passes X. Each has one entry that must fail lvs and one that must fail logic, and each entry rebuilds the GDS of that cell alone with `python3 -m rosum.layout rosum_lcafa2_1`, because `signoff extract` stops on the LVS mismatch. tests/faults/metrics_swap_weights.patch swaps the weights of Sum and Cout in the enumerator and must fail the paper comparison. All five were caught in the `signoff run --only faults` of 2026-12-20.

## 4. Tools

The tools that the project needs are listed below.

| Tool | Use |
|---|---|
| Python 3 with klayout.db | cell generation and tests |
| pytest (PyPI) | tests |
| KLayout | the kit's DRC deck |
| Magic | extraction |
| Netgen | LVS |
| ngspice | characterisation, benches and the logic check |
| IHP SG13G2 kit under PDK_ROOT | rules, device models and sg13g2_stdcell |
| OpenROAD flow scripts under FLOW_HOME, with OpenROAD and Yosys | the routed block |
| Icarus Verilog | Verilog models against the error enumerator |
| matplotlib (PyPI) | the datasheet's plots |
| signoff | extraction and sign-off |

## 5. Cells

The cells built so far are listed below. Width and transistor count are printed by `python3 -m rosum.layout`, and the area is the figure CELL.area_um2 of the lvs check of `signoff run signoff/rosum.toml`, both from the runs of 2026-12-20 that produced the committed LEF. The width targets are 9 sites for rosum_xor2tg_1 and rosum_xnor2tg_1, 10 for rosum_maj3_1, 13 for rosum_ha_1 and rosum_lcafa3_1, 14 for rosum_lcafa2_1, 18 for rosum_fa_1 and 39 for rosum_fa_2. By the LEF, rosum_fa_2 meets its target and the other seven miss theirs (signoff/pending).

| Cell | Function | Width (sites) | Width (um) | Area (um2) | Transistors | Paper's transistors |
|---|---|---|---|---|---|---|
| rosum_xor2tg_1 | X = A ^ B | 10 | 4.80 | 18.14 | 10 | none |
| rosum_lcafa1_1 | SUM = A ^ B ^ C, COUT = C | 24 | 11.52 | 43.55 | 24 | 8 |
| rosum_lcafa2_1 | SUM = (A ^ B) !C + !B C, COUT = C | 20 | 9.60 | 36.29 | 22 | 9 |
| rosum_lcafa4_1 | SUM = (A ^ B) !C + !(A ^ B) C, COUT = C | 22 | 10.56 | 39.92 | 22 | 12 |
| rosum_fa_1 | SUM = A ^ B ^ C, COUT = AB + BC + CA | 36 | 17.28 | 65.32 | 32 | none |
| rosum_xnor2tg_1 | Y = !(A ^ B) | 11 | 5.28 | 19.96 | 10 | none |
| rosum_maj3_1 | X = AB + BC + CA | 28 | 13.44 | 50.80 | 22 | none |
| rosum_ha_1 | SUM = A ^ B, COUT = AB | 16 | 7.68 | 29.03 | 14 | none |
| rosum_lcafa3_1 | SUM = (A ^ B) !C + C, COUT = C | 22 | 10.56 | 39.92 | 22 | 9 |
| rosum_fa_2 | as rosum_fa_1, twice the drive | 37 | 17.76 | 67.13 | 34 | none |

The sign-off spec check reads the area of a cell at its GDS bounding box, which takes in the NWell past the cell edges (23.18 um2 for rosum_xor2tg_1), so the width rows can't pass there at any width. `python3 -m rosum.area` stands in. It reads SIZE from each LEF abstract and prints every width row as met or missed, and tests/test_area.py holds the misses to the list in tests/cases/area_misses.toml.

The figures below are read from the committed Liberty files and, for sg13g2_xor2_1, from the kit's Liberty files of the same corners. The delay and output slew are the worst of all timing groups at the datasheet point (input slew 96.6 ps, load 23.4 fF). The energy is rise_power plus fall_power of one group at that point, given as the range over the groups, and each library books it by its own characteriser.

| Cell | Corner | Worst delay (ps) | Worst slew (ps) | Energy (fJ) | Leakage (pW) | Input capacitance (fF) |
|---|---|---|---|---|---|---|
| rosum_xor2tg_1 | typ_1p20V_25C | 204.8 | 222.7 | 9.3 to 22.7 | 227 | A 3.4, B 4.9 |
| rosum_lcafa1_1 | typ_1p20V_25C | 290.6 | 225.6 | 18.5 to 34.9 | 460 | A 3.9, B 4.1, C 2.7 |
| sg13g2_xor2_1 | typ_1p20V_25C | 241.8 | 219.6 | 8.2 to 15.6 | 185 | A 5.7, B 5.1 |
| rosum_lcafa2_1 | typ_1p20V_25C | 376.9 | 410.6 | 9.3 to 29.9 | 333 | A 4.0, B 2.3, C 7.1 |
| rosum_lcafa4_1 | typ_1p20V_25C | 387.2 | 460.3 | 9.6 to 32.8 | 388 | A 4.1, B 4.0, C 7.2 |
| rosum_fa_1 | typ_1p20V_25C | 381.0 | 112.9 | 20.2 to 64.9 | 490 | A 3.9, B 4.1, C 2.4 |
| rosum_xnor2tg_1 | typ_1p20V_25C | 205.9 | 222.1 | 9.3 to 22.5 | 227 | A 3.4, B 4.9 |
| rosum_maj3_1 | typ_1p20V_25C | 335.9 | 112.7 | 17.4 to 42.2 | 285 | A 3.9, B 4.1, C 2.5 |
| rosum_ha_1 | typ_1p20V_25C | 240.8 | 112.2 | 14.8 to 15.7 | 240 | A 4.0, B 4.1 |
| rosum_lcafa3_1 | typ_1p20V_25C | 268.6 | 203.8 | 12.7 to 27.5 | 356 | A 4.1, B 4.0, C 6.6 |
| rosum_fa_2 | typ_1p20V_25C | 375.1 | 81.6 | 25.6 to 75.0 | 598 | A 3.9, B 4.1, C 2.4 |
| rosum_xor2tg_1 | slow_1p08V_125C | 309.5 | 344.1 | 7.7 to 18.7 | 1549 | A 3.3, B 4.7 |
| rosum_lcafa1_1 | slow_1p08V_125C | 451.2 | 350.9 | 15.2 to 28.4 | 2750 | A 3.8, B 4.0, C 2.6 |
| sg13g2_xor2_1 | slow_1p08V_125C | 362.1 | 338.6 | 6.8 to 12.5 | 862 | A 5.3, B 4.8 |
| rosum_lcafa2_1 | slow_1p08V_125C | 583.6 | 642.2 | 7.6 to 24.4 | 2050 | A 3.8, B 2.3, C 6.9 |
| rosum_lcafa4_1 | slow_1p08V_125C | 602.4 | 717.7 | 7.9 to 26.9 | 2443 | A 3.9, B 3.9, C 7.0 |
| rosum_fa_1 | slow_1p08V_125C | 590.6 | 176.3 | 16.5 to 52.7 | 2913 | A 3.8, B 4.0, C 2.3 |
| rosum_xnor2tg_1 | slow_1p08V_125C | 311.7 | 342.7 | 7.7 to 18.5 | 1549 | A 3.3, B 4.7 |
| rosum_maj3_1 | slow_1p08V_125C | 530.5 | 175.9 | 14.3 to 34.4 | 1690 | A 3.8, B 4.0, C 2.4 |
| rosum_ha_1 | slow_1p08V_125C | 364.3 | 174.9 | 12.2 to 12.9 | 1365 | A 3.8, B 4.0 |
| rosum_lcafa3_1 | slow_1p08V_125C | 415.9 | 319.0 | 10.1 to 22.6 | 2086 | A 3.9, B 3.9, C 6.4 |
| rosum_fa_2 | slow_1p08V_125C | 579.9 | 127.9 | 20.6 to 60.6 | 3479 | A 3.8, B 4.0, C 2.3 |

The rosum_lcafa1_1, rosum_lcafa2_1, rosum_lcafa3_1, rosum_lcafa4_1, rosum_fa_1, rosum_fa_2, rosum_xnor2tg_1, rosum_maj3_1 and rosum_ha_1 figures were read from the Liberty files characterised on 2026-12-20 with a timing group for each side state, which the committed ones equal. Its worst delay is that of B to SUM with A and C low, where the XNOR's series PMOS pair pulls X up through the transmission gate.

rosum_xor2tg_1 passes A through two inverters (An, Ab) and B through one (Bn). One transmission gate passes An while B is high and the other passes Ab while B is low, so every input pin reaches gates only and X is driven through one transmission gate from a static inverter. The transmission gates and the A and An inverters have the widths of sg13g2_inv_1 (NMOS 0.74 um, PMOS 1.12 um). The B inverter drives only the four gates of the pair and is 0.55 um and 0.84 um.

The B inverter stands in a strip of its own with its supply at the left edge. The other eight transistors share one strip in the order An, TG1, X, TG2, Ab, An inverter, supply, A inverter, An. No supply strap lies between Bn and the transmission gates, so Bn reaches the PMOS gate of TG1 in poly over the channel and the NMOS gate of TG2 along the bottom lane, while B runs in poly from its own gate to the other two. An reaches TG1 along the top lane. The cell is 2 sites wider than sg13g2_xor2_1 (8 sites, 10 transistors) and 1 site wider than the first review asked, and its row in signoff/pending says what stands in the way.

rosum_lcafa2_1 computes SUM = C ? !B : A ^ B. Its transmission gates are steered by C and Cn as in the paper: one passes Bn, the output of the B inverter, while C is high, and the other passes X while C is low. X = XNOR(A, Bn) = A ^ B comes from a NAND2 and an OAI21 on A and Bn, so pin B drives only the B inverter and every input pin reaches gates only. COUT is C through two inverters of its own, Cn2 and the COUT inverter, so that the Cn that steers the gates drives nothing else. The paper's cell has 9 transistors because it passes input pins into transmission-gate data nodes and drives its outputs through pass transistors. Under the circuit rules each data node has a static stage and COUT has its own inverter: the B inverter (2), the XNOR (10), the two transmission gates (4), the C inverter (2), the Cn2 inverter (2) and the COUT inverter (2) make the 22. The transmission gates are 0.74 um NMOS and 1.00 um PMOS, the COUT inverter has the widths of sg13g2_inv_1, and every other device is 0.55 um and 0.84 um, except the 0.70 um PMOS of the B inverter.

The cell is laid out in five strips: the B inverter, the NAND with half of the OAI, the rest of the OAI with both transmission gates, the C and Cn2 inverters, and the COUT inverter. Bn runs in poly along the top of the cell, between the PMOS gate ends and the well tie, from a contact beside the B inverter to a contact beside the C-high gate, and the two Bn gates of the XNOR join it on the way. The XNOR keeps its NMOS against the rail, which leaves three Metal1 tracks in the channel for its internal nodes M and r, for X and for the A pin bar. The C inverter stands beside the transmission gates as the B inverter of rosum_xor2tg_1 does: C reaches both gates in poly with a step at SUM, and Cn reaches one gate in poly and the other along the bottom lane. The C and Cn2 inverters share their supply, with C joining their gates in poly along the lower lane, and Cn2 reaches the gate of the COUT inverter at the right edge over the supply behind a diffusion break.

rosum_lcafa4_1 selects between the XOR of A and B and its complement by C, as the paper's LCAFA4 does, so SUM = A ^ B ^ C. An XNOR of A and B (a NAND2 and an OAI21, 10 transistors) gives XN, and an inverter gives X. The transmission gates pass XN while C is high and X while C is low, and the C, Cn2 and COUT inverters are those of rosum_lcafa2_1, which makes 22 transistors against the paper's 12. The paper's cell passes input pins through its gates, which the circuit rules forbid. The left part follows rosum_xor2tg_1, with the C inverter beside the gates and the X inverter beside the C-low gate, and the Cn2 and COUT inverters stand at the left edge as those of rosum_lcafa2_1 stand at its right. XN leaves its gate along the top lane, drops over the X inverter's gate and goes on through the channel to the XNOR, whose NMOS stand against the rail as in rosum_lcafa2_1. B joins the two B gates of the XNOR in poly along the top of the cell. The cell is 22 sites wide. The Cn2 inverter and its diffusion break take 2 sites, and the A and B pin bars each need a Metal2 track clear of the M wire and the supply contacts beside them.

rosum_lcafa1_1 has the function of rosum_lcafa4_1 with a circuit of its own, two cascaded XOR stages. The XNOR of rosum_lcafa4_1 gives XN = XNOR(A, B), and XN with its complement X steers a transmission-gate XOR of C laid out as rosum_xor2tg_1, which passes Cb = C while A equals B and Cn2 = !C otherwise. Cb and Cn2 come from two inverters after the C inverter, so no stage that drives SUM through a gate feeds the COUT inverter. The paper's LCAFA1 is an 8-transistor XOR3 that passes its inputs through pass transistors, and this one has 24: the XNOR (10), the X inverter (2), the two gates (4), the Cb and Cn2 inverters (4) and the C and COUT inverters (4). It is the widest LCAFA cell at 24 sites, because the pin bars of A and B and the SUM bar each need a Metal2 track clear of the wires beside them, but it is the fastest to SUM, since its data nodes come from inverters with the widths of sg13g2_inv_1.

rosum_fa_1 is the exact adder, two selections steered by the XOR of A and B as the plan proposes, each followed by an inverter. The XNOR of rosum_lcafa4_1 gives XN = XNOR(A, B) and, inside it, M = NAND(A, B), and two inverters give X, one for each pair of transmission gates. One pair forms SUMN = X ? Cb : Cn and the other COUTN = X ? Cn : M, where Cn comes from the C inverter, Cb from an inverter after it, and M equals !A wherever A equals B. SUM and COUT are inverters of SUMN and COUTN with the widths of sg13g2_inv_1, the COUT one drawn as two fingers of 0.37 um and 0.56 um. No output is driven through a transmission gate, so no stage that drives one output feeds the other (rule 6 of "rosum architecture", Section 2.2, and DR-8). It has 32 transistors against the plan's estimate of 24 to 28: the XNOR (10), the two X inverters (4), the C and Cb inverters (4), the four gates (8) and the output inverters (6, counting both fingers). The M-gated NMOS of the XNOR is 0.74 um and the X inverters are 0.42 um and 0.64 um, which took the worst delay at the typical corner from 397.5 ps to 381.0 ps between the two characterisation runs of 2026-12-20, by a lighter XN. Every other internal device is 0.55 um and 0.84 um.

The XNOR stands at the left end of rosum_fa_1 and the SUM inverter at the right end, so that no wire crosses either. Every stage between them is small enough for poly to pass above its PMOS and below its NMOS, which is why the COUT inverter is drawn as two fingers. XN leaves the XNOR along the top poly lane and M along the bottom one, both over the COUT inverter, and XN then runs as one zigzag of poly through both pairs and the gates of both X inverters. Each X inverter reaches the far gate of its pair along the bottom poly lane, Cn runs along the top poly lane from the Cb inverter to the COUT pair, and COUTN and SUMN leave their pairs along the bottom Metal1 lane. The cell is 36 sites wide against the target of 18. The four gaps where wires change lanes are 2.5 um wider than plain diffusion breaks, about 5 sites, the C and COUT pin bars beside supply straps take about 1 site more, and the cell has six diffusion breaks in all.

rosum_fa_2 is rosum_fa_1 with output stages of twice the drive, the first cell whose devices the generator draws as fingers (Section 1). The SUM inverter at the right edge is SUMN*2, two fingers of 0.74 um and 1.12 um, twice sg13g2_inv_1. The COUT inverter is COUTN*2 in the place of rosum_fa_1's, but its fingers are 0.70 um and 1.00 um, 1.40 um and 2.00 um in all against the 1.48 um and 2.24 um asked for: XN crosses above it and M below it in poly, and a wider finger's gate end would come within Gat.b of those lanes. Every other device is as in rosum_fa_1. The drive bench (Section 6) gave a worst delay at 46.8 fF of 1.068 times rosum_fa_1's at 23.4 fF at the typical corner and 1.070 at the slow corner in the local sign-off run of 2026-12-20, within the 1.1 asked for, so the internal stages were not resized. It has 34 transistors, two more than rosum_fa_1 for the second SUM finger, and is 37 sites wide, one more than rosum_fa_1 and 2 under its target of 39.

The kit mappings that set the targets are set beside rosum_fa_1, rosum_xnor2tg_1, rosum_maj3_1, rosum_ha_1 and rosum_lcafa3_1 in the table below: sg13g2_a21o_1, sg13g2_and2_1 and two sg13g2_xor2_1 for the full adder, sg13g2_xnor2_1 for XNOR2, two sg13g2_nand2_1 with sg13g2_o21ai_1 for MAJ3, sg13g2_xor2_1 with sg13g2_and2_1 for the half adder, and sg13g2_xnor2_1 with sg13g2_nand2b_1 for LCAFA3, whose COUT is C on a wire. blocks/kit_mapping holds each cell and its mapping as netlists, and `sta -no_init -exit blocks/kit_mapping/delay.tcl` reads them at the datasheet point of the typical corner, the rosum cells from the committed Liberty and the mappings from the kit's. The delays are those of that run on 2026-12-20, the worst over every input edge to every output. A mapping's energy is the sum of its cells' ranges read from the kit's Liberty as in the table above, so each event is booked with every cell switching. The two Liberty files come from different characterisers, and ours reads kit cells 2 to 13 % faster than the kit's Liberty (Section 6), so the comparison by one characteriser is the one of doc/datasheet.rst, below.

| Design | Width (sites) | Area (um2) | Transistors | Worst delay (ps) | Energy (fJ) |
|---|---|---|---|---|---|
| rosum_fa_1 | 36 | 65.32 | 32 | 381.0, B to SUM | 20.2 to 64.9 |
| sg13g2_a21o_1, sg13g2_and2_1, two sg13g2_xor2_1 | 28 | 50.80 | 34 | 405.3, A to SUM | 41.3 to 62.5 |
| rosum_xnor2tg_1 | 11 | 19.96 | 10 | 205.9, A to Y | 9.3 to 22.5 |
| sg13g2_xnor2_1 | 8 | 14.52 | 10 | 218.6, A to Y | 7.6 to 15.2 |
| rosum_maj3_1 | 28 | 50.80 | 22 | 335.9, A to X | 17.4 to 42.2 |
| two sg13g2_nand2_1, sg13g2_o21ai_1 | 13 | 23.59 | 12 | 270.8, A to X | 13.4 to 21.9 |
| rosum_ha_1 | 16 | 29.03 | 14 | 240.8, B to SUM | 14.8 to 15.7 |
| sg13g2_xor2_1, sg13g2_and2_1 | 13 | 23.59 | 16 | 241.8, A to SUM | 20.5 to 29.6 |
| rosum_lcafa3_1 | 22 | 39.92 | 22 | 268.6, A to SUM | 12.7 to 27.5 |
| sg13g2_xnor2_1, sg13g2_nand2b_1 | 13 | 23.59 | 16 | 268.1, A to SUM | 13.9 to 21.7 |

rosum_fa_1 meets the plan's delay target, the mapping's worst delay, by 24.3 ps in this run, and misses its width target by 18 sites and the mapping's width by 8.

rosum_xnor2tg_1 is rosum_xor2tg_1 with the data of its transmission gates exchanged: TG1 passes Ab while B is high and TG2 passes An while B is low, so Y = B ? A : !A. The B inverter, the gates and their steering are those of rosum_xor2tg_1, and the gates and the A and Ab inverters have the widths of sg13g2_inv_1. The inverter beside the gates now drives Ab, the data of the far gate, so it stands behind a diffusion break. Ab rises from its own strap to the top lane and runs over the gates to TG1, and An reaches TG2 in poly from the gate of the Ab inverter, under the Ab strap. The cell is 11 sites wide against the target of 9, one more than rosum_xor2tg_1 and three more than sg13g2_xnor2_1.

rosum_maj3_1 computes X = AB + BC + CA as the COUT half of rosum_fa_1. The XNOR gives XN and M, an inverter gives P = A ^ B, and a pair of transmission gates steered by P and XN forms Y = P ? Cn : M, which X inverts with the widths of sg13g2_inv_1 in two fingers. Its layout is the left part of rosum_fa_1 up to the first X inverter, with a C inverter at the right edge that sends Cn along the top poly lane to the pair from a contact in the gap beside it. The plan offered a static mirror majority with an output inverter (12 transistors, the 10-site target) or a transmission-gate form, to be chosen by area and delay. The mirror was not drawn. In every gate order with a single output node, its A and B gates stand on both sides of that node (a scratch enumeration in the session that drew the cell, not kept), so both must cross the output strap on the two poly lanes. The channel left under those lanes holds one Metal1 track, and the internal nodes of the NMOS and PMOS networks each appear twice and need a link of their own. The transmission-gate form reuses geometry that had passed sign-off in rosum_fa_1, so it is the one drawn, at 28 sites and 22 transistors. It is 15 sites wider than its kit mapping and 65.1 ps slower in the run above, and signoff/pending keeps the width miss.

rosum_ha_1 is the XNOR of rosum_lcafa1_1 between two inverters with the widths of sg13g2_inv_1: SUM inverts XN at the right edge, and COUT inverts M, the NAND output inside the XNOR, at the left edge. Each output has a stage of its own, so no load on one output reaches the other (rule 6), and the cell uses no transmission gate. It has 14 transistors, is 16 sites wide against the target of 13, the width of its kit mapping, and is as fast as the mapping in the run above. The COUT inverter stands behind a diffusion break, and the COUT, A, B and SUM pin bars each need a Metal2 track clear of the contacts beside them.

rosum_lcafa3_1 computes SUM = (A ^ B) !C + C, which is (A ^ B) + C, and COUT = C (LCAFA3 of "Design of Low-Cost Approximate CMOS Full Adders", Section III.A). Its transmission gates are steered by C and Cn as in the paper: one passes VDD while C is high and the other passes X = A ^ B while C is low. The paper's cell has 9 transistors and passes C itself to SUM through its gate. Under the circuit rules every data node comes from a static stage and no input pin reaches a source or drain, so the cell is that of rosum_lcafa4_1 with VDD in place of XN as the data of the C-high gate: the XNOR (10), the X inverter (2), the two gates (4), the C inverter (2), and the Cn2 and COUT inverters (4) that give COUT a stage of its own (DR-8) make the 22. The layout is that of rosum_lcafa4_1 too, with the NMOS of the C-high gate joined to VDD by a strap up to the PMOS supply column, and XN running only from the XNOR to the X inverter through the channel. It is 22 sites wide against the target of 13, the width of its kit mapping, and as fast as the mapping in the run above (268.6 ps against 268.1 ps), and signoff/pending keeps the width miss.

doc/datasheet.rst, generated by `python3 -m rosum.datasheet` (`make datasheet`), sets every cell beside sg13g2_xor2_1, sg13g2_xnor2_1, sg13g2_a21oi_1 and sg13g2_mux2_1 and beside the kit mapping of its function, with one section a cell: its function, its pins and their capacitance, width, area and transistor count (and the paper's count for the LCAFA cells), a table at both corners and a plot. The kit mappings are those of Yosys and ABC on the kit's typical Liberty, written to blocks/kit_mapping/abc_mapping.v by `bash blocks/kit_mapping/abc.sh` from blocks/kit_mapping/functions.v, and the generator checks each against its cell's function on every input vector. The rosum figures come from the committed Liberty files. The twelve kit cells that the comparison needs are extracted by `signoff extract` (`make kit`) and characterised by the project's own characteriser at the datasheet slew over the 7 loads of the grid, at both corners, in the generator's own run, so both sides come from one method. The kit's Liberty delay stands in a column of its own. A mapping's delay is the sum of its cells' worst delays along its worst path, each read at the load on its output (the input capacitance of the cells it drives, and 23.4 fF on an output pin), and its energy, leakage and area are sums over its cells. Read by the kit's Liberty, this sum gives 272.9 ps for the MAJ3 mapping at the typical corner, against the 270.8 ps that OpenSTA gives on the same Liberty in the table above. Each section has an SVG plot in doc/datasheet/ of the worst delay against load at the datasheet slew for the cell and for its mapping at the typical corner, written by matplotlib with a fixed hash salt and no date. Sign-off's rebuilt check holds doc/datasheet.rst and the plots equal to those that `make` rebuilds in build/doc, and tests/test_datasheet.py holds one figure to a value read by opening the Liberty file (A to X of rosum_xor2tg_1 when B is low, 204.8 ps), the worst-delay and worst-path picks to unequal cases in both orders, a wrong mapping, and missing and garbled Liberty, LEF and mapping files. By our characteriser, the kit mappings are faster than the rosum cells for MAJ3 (252.5 ps against 335.9 ps) and LCAFA2 (288.1 ps against 376.9 ps), level for LCAFA3, XNOR2 and HA, and slower for LCAFA1 and LCAFA4 (322.3 ps), XOR2 (232.7 ps against 204.8 ps) and FA (506.1 ps against 381.0 ps), in the run of `make datasheet` on 2026-12-20 whose files are committed.

doc/lcafa1_lcafa4.rst, generated by `python3 -m rosum.compare`, sets rosum_lcafa1_1 and rosum_lcafa4_1 beside each other and beside the kit mapping of the same function (two sg13g2_xnor2_1), at both corners. Its cell figures come from the committed Liberty files and its mapping figures from OpenSTA on the kit's Liberty, and tests/test_compare.py holds the OpenSTA delay of one stage to the kit's table entry. In the report of 2026-12-20, rosum_lcafa1_1 is the faster from every input to SUM (290.6 ps against 387.2 ps from the slower of A and B at the typical corner), and rosum_lcafa4_1 is 2 sites narrower, takes less switching energy and leaks less. The kit mapping is faster from C to SUM than either (216.2 ps), at 16 sites, because it needs no stage for COUT and no inverter for the complement of the selection.

## 6. Characterisation

`make` runs `python3 -m rosum.char` after extraction. It reads build/extracted/CELL.spice, the netlist with RC parasitics that `signoff extract` writes, and characterises every cell of cells/library.toml at typ_1p20V_25C (mos_tt, 1.2 V, 25 C) and slow_1p08V_125C (mos_ss, 1.08 V, 125 C). It writes build/lib/rosum_CORNER.lib and build/verilog/rosum.v. The copies in lib/ and verilog/ are committed, and sign-off's rebuilt check holds them to the built files.

Inputs are driven by a straight ramp. Delay is measured from 50 % to 50 % and slew from 20 % to 80 %, on the 7 by 7 grid of sg13g2_stdcell (input slew 18.6 ps to 2.5074 ns, load 1 fF to 300 fF). Each input, output and side state in which an edge of that input switches that output makes one timing group, whose `when` names that state, and its tables come from runs in that state alone. The slowest of several side states can change across the grid, so no group covers more than one. Every side state is first run at the datasheet slew at 1 fF and at 300 fF, for both edges, and these probe runs set the time step of its table runs.

These probe runs also give the leakage of every input state, from the supply current before the edge, and each input's capacitance, as the charge that the input source delivers at 1 fF divided by the swing, averaged over the states. The internal energy of an edge is the supply energy less the leakage over the run, less the energy that the supply gave the load when the output rises (C VDD times the output's swing in the run).

One ngspice process sweeps the 49 points of one group and one output edge. The input ramp has a breakpoint at every tenth of its length, and the largest time step is a tenth of the output transition expected at that load, interpolated from the probes. A run stops once the ramp is over and the output has passed 99 % of its swing, or after 100,000 steps. Energy drawn after the stop is not counted. A run that ends short of 99 % fails, as does any ngspice error, a missing or garbled waveform file or a netlist that lacks the cell. Each process runs with one thread, in its own folder under build/char/, and a pool runs as many processes as there are cores.

An input edge that switches no output still draws supply energy. For each such side state the input pin gets an internal_power group with that state as its `when`, tabled over the 7 input slews from one run of each edge with every output at 1 fF. Where one input edge switches two outputs, the stop waits for both to settle, the charge taken by every rising load is subtracted, and each output's group books half of what is left, so that the two add up to one event. Both are exercised in tests/test_char_run.py, on sg13g2_and2_1 and on a pair of kit inverters in series. rosum_xor2tg_1 has neither kind of edge. rosum_lcafa2_1 has both: A with C high switches nothing, and C rising with A and B low switches SUM and COUT at once.

`python3 -m rosum.char.sequence CELL --lib LIBERTY --netlist SPICE` runs one ngspice transient that takes every single-input edge of the cell once in each direction, 2 ns apart, at the datasheet slew with 23.4 fF on every output. It compares the supply energy with the sum booked from the Liberty (internal_power of each arc that switches, input-pin internal_power for edges that switch nothing, C VDD^2 for each rising output and the leakage of each state over its time) and fails beyond 10 %. tests/test_sequence.py runs it on sg13g2_and2_1, on two kit inverters in series and on a kit inverter driving sg13g2_and2_1, each characterised at the datasheet point. The ratios of Liberty to ngspice were 0.9981, 0.9956 and 0.9977 in a run of `pytest -k real_run` on this machine on 2026-12-19. Because the loads carry about three quarters of the total, a whole-sequence figure catches twice-booked energy of a two-output edge (13.8 % high on the inverter pair, in one development run on a copy of its Liberty with the pair's internal_power doubled, under the earlier Gray-code walk) but not a missing input-pin group. That case is an error of its own, raised when an edge that switches nothing has no group. The run on rosum_lcafa2_1 that DR-9 and DR-10 ask for is in tests/test_sequence.py, on the committed typical Liberty and the netlist that `signoff extract` writes. Its 24 edges hold 4 that switch no output and 4 that switch both outputs, and the ratio of Liberty to ngspice was 0.9987 in a run of `python3 -m rosum.char.sequence` on this machine on 2026-12-20 on the committed typical Liberty (645.6 fJ simulated over 48 ns).

The run counts are listed below, as printed by `python3 -m rosum.char` in the CI run named in Section 3.

| Cell | Corner | Timing groups | Tasks | Transients | CPU seconds |
|---|---|---|---|---|---|
| rosum_xor2tg_1 | typ_1p20V_25C | 4 | 12 | 408 | 34.0 |
| rosum_xor2tg_1 | slow_1p08V_125C | 4 | 12 | 408 | 37.0 |
| rosum_lcafa1_1 | typ_1p20V_25C | 16 | 48 | 1632 | 447.0 |
| rosum_lcafa1_1 | slow_1p08V_125C | 16 | 48 | 1632 | 463.4 |
| rosum_lcafa2_1 | typ_1p20V_25C | 12 | 38 | 1252 | 360.2 |
| rosum_lcafa2_1 | slow_1p08V_125C | 12 | 38 | 1252 | 394.0 |
| rosum_lcafa3_1 | typ_1p20V_25C | 10 | 34 | 1076 | 349.6 |
| rosum_lcafa3_1 | slow_1p08V_125C | 10 | 34 | 1076 | 356.9 |
| rosum_lcafa4_1 | typ_1p20V_25C | 16 | 48 | 1632 | 387.7 |
| rosum_lcafa4_1 | slow_1p08V_125C | 16 | 48 | 1632 | 426.4 |
| rosum_fa_1 | typ_1p20V_25C | 18 | 54 | 1836 | 669.1 |
| rosum_fa_1 | slow_1p08V_125C | 18 | 54 | 1836 | 668.5 |
| rosum_fa_2 | typ_1p20V_25C | 18 | 54 | 1836 | 793.3 |
| rosum_fa_2 | slow_1p08V_125C | 18 | 54 | 1836 | 738.1 |
| rosum_xnor2tg_1 | typ_1p20V_25C | 4 | 12 | 408 | 36.1 |
| rosum_xnor2tg_1 | slow_1p08V_125C | 4 | 12 | 408 | 37.6 |
| rosum_maj3_1 | typ_1p20V_25C | 6 | 24 | 696 | 344.8 |
| rosum_maj3_1 | slow_1p08V_125C | 6 | 24 | 696 | 325.6 |
| rosum_ha_1 | typ_1p20V_25C | 6 | 18 | 612 | 88.0 |
| rosum_ha_1 | slow_1p08V_125C | 6 | 18 | 612 | 84.4 |

The ten cells took 7,042 CPU seconds in that run, 22,776 transients, 110 timing groups a corner. The same work varies between runs on this machine: a local `python3 -m rosum.char` with 7 processes took 7,513 CPU seconds on the same day, 7 % more. The release 3 budget of "rosum architecture" (Section 8) is 60 minutes of CI on 2 cores. Characterisation alone takes 59 minutes on 2 cores at the figure above. The state benches add about 11 CPU minutes to the spec check, twice the 320 CPU seconds that their seven commands took at the typical corner in a local run on 2026-12-20. With the rest of CI and the 6 minutes that the plan gives the lpaa16 study, CI on 2 cores would come to about 90 to 110 minutes, an estimate from those figures, not a run on 2 cores. The release 3 plan is over its budget, as DR-14 feared, and signoff/pending keeps that as an open row.

verilog/rosum.v holds one module for each cell, with continuous assignments from cells/library.toml and a specify block. Each `when` becomes a conditional path whose (rise, fall) delays are the typical Liberty's cell_rise and cell_fall at the datasheet point. tests/test_specify.py holds every path to its entries and fails on a swapped pair, a wrong state, a missing path or a garbled Liberty.

`make test` also runs `python3 -m rosum.char.second`. It runs the characteriser at the datasheet point on sg13g2_inv_1 and sg13g2_xor2_1 as extracted by `signoff extract`, and compares each delay with the kit's typical Liberty. A delay must lie within 15 % of the kit's, and each group's rise over fall ratio within 10 % of the kit's. The ratio limit is there because the kit's rise and fall of sg13g2_inv_1 differ by only 8 %, so a swapped edge would pass the delay limit alone. The results of the run of 2026-12-19 are listed below.

| Kit cell and arc | Rise (ps) | Kit rise (ps) | Fall (ps) | Kit fall (ps) |
|---|---|---|---|---|
| sg13g2_inv_1 A to Y | 115.5 | 127.4 | 103.0 | 117.8 |
| sg13g2_xor2_1 A to X when !B | 232.7 | 241.8 | 169.0 | 179.1 |
| sg13g2_xor2_1 A to X when B | 209.1 | 223.8 | 160.8 | 176.4 |
| sg13g2_xor2_1 B to X when !A | 231.5 | 236.8 | 167.8 | 174.5 |
| sg13g2_xor2_1 B to X when A | 203.4 | 215.3 | 159.2 | 176.1 |

Every delay is 2 to 13 % below the kit's. The kit's input waveform and extraction are not known here, so the cause of that offset was not looked into. With rise and fall swapped, sg13g2_inv_1's ratio moves 17.5 % from the kit's and sg13g2_xor2_1's 36 % or more, and a factor of 2 moves every delay by 50 % or more. The command checks this on every run: it also compares each measured arc with rise and fall swapped, doubled and halved, and fails if any such copy would pass.

The swing bench benches/swing.sp is generated by `python3 -m rosum.benches` from cells/library.toml. It drives every cell through all input vectors in Gray order, 2 ns apart with 96.6 ps edges, with 23.4 fF on every output, and samples each output 2 ns after each edge. For each output it prints the highest low level and the lowest high level as shares of VDD, and the specification rows in signoff/rosum.toml hold them at most 0.05 and at least 0.95 at both corners. In the `signoff run --only spec` of 2026-12-19, X of rosum_xor2tg_1 stayed within 2.7e-6 VDD of ground and 1e-5 VDD of the supply at the slow corner, the worse of the two.

The load benches benches/loads_CELL.sp are generated by the same command, one for each cell with two outputs, with their specification rows in signoff/loads.toml, which signoff/rosum.toml includes. For every input edge that switches one output, in every state of the other inputs, the bench drives the cell at the datasheet slew with that output at 23.4 fF, once with the other output at 1 fF and once at 300 fF, in two instances fed by the same sources. It prints the change of the delay divided by its allowance, the larger of 2 ps and 5 % of the delay at 1 fF, and each row holds that figure at most 1 at both corners. Each edge comes 4 ns after the other inputs take their state and 4 ns before the next state, and the largest time step is 20 ps, which moved no figure of rosum_ha_1 by more than 0.01 against 5 ps in a run on 2026-12-20. tests/test_benches.py runs the bench in ngspice on two stand-ins built from sg13g2_inv_1: with one inverter driving Y and also the inverter of Z, Z's figures were 132 and 172 for its rising and falling edges, and with each output from a stage of its own every figure was below 0.001. In the local sign-off run of 2026-12-20 on the cells as now drawn, the largest figure was 0.15 for rosum_fa_1, 0.56 for rosum_ha_1, 0.48 for rosum_lcafa1_1, 0.0064 for rosum_lcafa2_1 and 0.0067 for rosum_lcafa4_1, so every row passed. In the later local run with rosum_lcafa3_1 and rosum_fa_2, their largest figures were 0.0044 and 0.24. The first drawings of rosum_lcafa2_1 and rosum_lcafa4_1 missed on C falling to COUT, by up to 1.14 times the allowance in the CI run of 7f12cc4, because the C inverter that drove their COUT inverter also steered the transmission gates that drive SUM: with 300 fF on SUM, the gate capacitance of that pair stays large while SUM moves slowly. Each cell now has a Cn2 inverter of its own for COUT, which took the delay from C to COUT, over its states and both edges, from 148 to 163 ps to 132 to 140 ps at the datasheet point of the typical corner (the specify blocks of verilog/rosum.v before and after) and the input capacitance of C from 4.9 to 7.1 fF on rosum_lcafa2_1 and from 5.0 to 7.2 fF on rosum_lcafa4_1.

The drive benches benches/drive_CELL.sp are generated by the same command, one for each cell whose name ends in a drive above 1 (rosum_fa_2 so far), with their rows in signoff/drive.toml, which signoff/rosum.toml includes. Each drives the cell and its drive-1 cell (rosum_fa_1) from the same sources through every input edge that switches an output, the cell with its drive times 23.4 fF on each output and the drive-1 cell with 23.4 fF. It prints the worst delay of each and their ratio, and the row holds the ratio at most 1.1 at both corners. A cell of a drive above 1 without its drive-1 cell, or with other pins or functions, stops the generator with a message. tests/test_benches.py runs the bench in ngspice at the typical corner on stand-ins built from sg13g2_inv_1: two inverters in parallel against one gave a ratio of 1.000, and one inverter named as drive 2 gave 1.560, which the test holds above 1.3.

The state benches check the Liberty where a timing group's `when` could cover more than one side state. signoff/states.toml, written by the same command, gives one command bench for each cell whose function has a group of more than one side state (every cell but rosum_xor2tg_1, rosum_xnor2tg_1 and rosum_ha_1), each running `python3 -m rosum.char.states CELL`, and two rows for each such group and output edge. Sign-off runs the command at each corner on the netlist that it extracts. The command runs every state of every such group at the slowest input slew of the grid (2.5074 ns), for both output edges, with 1 fF, 23.4 fF and 300 fF on the tabled output and 1 fF on the other, and reads the committed Liberty of the corner. At each load, the delay table of every Liberty group whose `when` covers one of these states must lie within 5 % or 2 ps of the slowest state that its `when` covers, and its transition table within 5 % or 2 ps of that state's transition, or of the transition of any covered state whose delay lies within the allowance of the slowest. The 5 % is taken of the smaller of the two figures compared. The delay row and the transition row print the worst error over its allowance, and each is held at most 1 at both corners. The deck measures delay and transition with ngspice's `meas` at the last crossing of each level, with a largest time step of 5 ps at 1 fF, 10 ps at 23.4 fF and 20 ps at 300 fF. An output that does not settle within 1 % of its rail, a missing result, a Liberty group of another sense than the function's, a state that no group covers and a `when` that covers a state the bench did not run each stop the command with an error. tests/test_states.py holds each limit to a case just past it on both sides, the slowest-state and transition picks to unequal cases in both orders, and missing and garbled inputs to failing. It also runs the bench and the characteriser on sg13g2_mux2_1, whose data inputs each have two side states, at the slowest input slew and the three loads, and holds every delay and transition of the one within 1 % of the other. They agreed within 0.25 % in delay and 0.21 % in transition in a run on 2026-12-20, and the same test checks that the characteriser gives each side state a timing group of its own.

## 7. Routed block

blocks/allcells instantiates every cell of cells/library.toml between sg13g2_dfrbp_1 registers, with a clock port and an active-low reset. `make` first runs `python3 -m rosum.blocks --check blocks/allcells/allcells.v`, which stops the build with a message that names any library cell without an instance. It then runs the OpenROAD flow scripts from $FLOW_HOME with the platform ihp-sg13g2 in build/blocks/allcells, from scratch on every build, because the flow does not notice a changed cell view. Sign-off's routed check runs the kit's DRC and LVS on the block's 6_final.gds and checks that it uses every row cell as now drawn.

The settings that differ from the platform's are listed below.

| Setting | Value |
|---|---|
| ADDITIONAL_LEFS, ADDITIONAL_GDS | build/lef/CELL.lef and build/gds/CELL.gds of every rosum cell |
| ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS | build/lib/rosum_typ_1p20V_25C.lib and build/lib/rosum_slow_1p08V_125C.lib |
| DONT_USE_CELLS | every rosum cell, added to the platform's list |
| FILL_CELLS | sg13g2_fill_1 and sg13g2_fill_2 |
| MAKE_TRACKS | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 |
| DIE_AREA, CORE_AREA | 150 by 150 um, with the core from (20.16, 22.68) to (129.6, 128.52) um |

The platform never reads ADDITIONAL_LIBS, so the Liberty is given by corner. DONT_USE_CELLS keeps ABC and the resizer from adding or swapping rosum cells, while the explicit instances stay. Decap cells break rule M1.b, so the rows are filled with fill cells alone.

The cells of the final block are listed below, as the flow's final report gave them in the CI run named in Section 3, whose flow took 84 s on 8 cores.

| Cells | Count | Area (um2) |
|---|---|---|
| rosum_xor2tg_1, rosum_xnor2tg_1, rosum_lcafa1_1, rosum_lcafa2_1, rosum_lcafa3_1, rosum_lcafa4_1, rosum_fa_1, rosum_fa_2, rosum_maj3_1 and rosum_ha_1 | 10 | 410.05 |
| sg13g2_dfrbp_1 | 44 | 2,315.17 |
| clock buffers and inverters | 13 | 152.41 |
| timing repair buffers | 51 | 370.14 |
| fill cells | 2329 | 8,335.35 |

The design area without fill is 3248 um2, 28 % of the core. The core is kept near 100 um on a side so that the platform's power ring fits. Sign-off notes that the block's timing, antennas and metal density are not checked in routed, and the project does not check them either.

## 8. Error metrics

rosum/metrics.py enumerates LCAFA1 to LCAFA4 over their 8 input vectors against the exact full adder, and the exact adder itself (FA), whose figures must all be zero. Its equations are written from "Design of Low-Cost Approximate CMOS Full Adders" (Section III.A, equations 4 to 11), a second time and independently of cells/library.toml. `python3 -m rosum.metrics` prints the figures below, which are those of the run of 2026-12-20.

| Cell | ER(Sum) | ER(Cout) | Wrong bits | RED | Largest ED | Mean ED |
|---|---|---|---|---|---|---|
| LCAFA1 | 0 | 2/8 | 2 | 2/16 | 2 | 0.500 |
| LCAFA2 | 2/8 | 2/8 | 4 | 4/16 | 2 | 0.750 |
| LCAFA3 | 2/8 | 2/8 | 4 | 4/16 | 2 | 0.750 |
| LCAFA4 | 0 | 2/8 | 2 | 2/16 | 2 | 0.500 |
| FA | 0 | 0 | 0 | 0 | 0 | 0.000 |

The paper's rows of Tables II and IV are kept in tests/fixtures/paper_tables.toml, and `python3 -m rosum.metrics --report doc/paper_comparison.rst` writes the comparison. The largest error distance by equation 1, with R = 2 Cout + Sum, is 2 for LCAFA2 and LCAFA3 against the 4 of Table IV, whose ED equals the count of wrong output bits. These two mismatches are listed with their reasons in tests/cases/paper_mismatches.toml, and tests/test_metrics.py fails when the mismatches found differ from that list. The sign-off fault metrics_swap_weights swaps the weights of Sum and Cout in a copy, which moves the largest distance of LCAFA1 and LCAFA4 to 1, and the comparison catches it. tests/test_simulate.py runs the Verilog model of each drawn adder in Icarus over the 8 vectors and compares it with the enumerator. It runs on every adder drawn so far, of every drive (rosum_lcafa1_1, rosum_lcafa2_1, rosum_lcafa3_1, rosum_lcafa4_1, rosum_fa_1 and rosum_fa_2) and on the stand-in models of tests/cases/verilog/lcafa_case.v, where a wrong model is caught. The same test also holds the model of rosum_lcafa2_1 to a second form of its sum, SUM = B ^ (A | C), written apart from the paper's equations.

## 9. Repository

The folders of the repository are listed below.

| Folder | Contents |
|---|---|
| tech/ | the rule table |
| cells/ | library.toml, the layout description and the schematic of each cell |
| rosum/ | the Python package (generator, LEF writer, characteriser, state bench, view writers, bench writer, error enumerator, area check, report and datasheet writers) |
| blocks/ | the allcells block (RTL, constraints, flow settings and routing tracks), rosum cells with their kit mappings for OpenSTA, and the functions and their Yosys and ABC mappings for the datasheet |
| benches/ | the generated swing bench, load benches and drive benches |
| lef/ | committed LEF views, copies of the built ones |
| lib/ | committed Liberty files, copies of the built ones |
| verilog/ | the committed Verilog model with specify delays, a copy of the built one |
| signoff/ | sign-off configuration, the locked limits, the generated load, drive and state rows, and pending |
| tests/ | pytest tests, cases/ (inputs written here), fixtures/ (files from elsewhere), faults/ |
| doc/ | design review, and the generated paper comparison, LCAFA1 and LCAFA4 comparison, and datasheet with its plots |
| .ci/ | the CI script |
