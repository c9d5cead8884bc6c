# rosum

## 1. Library

rosum is a library of standard cells for IHP SG13G2 that abut and route with sg13g2_stdcell. It uses the same 3.78 um template and 0.48 um site, with rails and pins on Metal1. The central cells are the low-cost approximate full adders LCAFA1 to LCAFA4 of "Design of Low-Cost Approximate CMOS Full Adders" (Yan et al., ISCAS 2023), in which transmission gates are steered by the carry input and its complement. Exact full adders, an XOR, a half adder and a majority cell are placed beside them, so that an exact bit can be replaced by an approximate one cell for cell.

Every cell is generated in Python with klayout.db from one rule table (tech/sg13g2_rules.toml). No PCell and no kit cell is used. A finger may be as wide as the kit's own (PMOS 1.12 um with Activ from 2.06 to 3.18 um, NMOS 0.74 to 0.88 um), and the template leaves room for 1.24 um PMOS and 0.96 um NMOS. A wider finger stops the generator with a message that names the cell, the device and the room left. Every source and drain carries a column of contacts that fills it at the Cnt.a and Cnt.b pitch.

## 2. Set-up

The whole set-up is two commands, run from the repository's root with PDK_ROOT pointing at the folder that holds ihp-sg13g2:

    make
    make test

`make` generates the GDS and LEF of every cell in build/ and writes the extracted netlists. `make test` rebuilds these, runs the pytest tests and the whole sign-off, and prints signoff/pending. `make clean` removes build/.

## 3. Sign-off

The project needs the `signoff` command installed on the machine. `make test` runs `signoff run signoff/rosum.toml`, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending, which is the one list of what is not met. `make test` passes on OPEN, but a release is cut only with SIGNOFF PASS and an empty list. SIGNOFF FAIL makes `make test` fail, as a failing pytest test does.

CI runs `bash .ci/run` in a fresh clone. Its latest run, on 2026-12-19 on a machine of 8 cores, took 29 s and ended SIGNOFF OPEN with drc, abutment, lvs, pex, lef, original, logic, lock and rebuilt passing for rosum_xor2tg_1, and routed, liberty and arcs open in signoff/pending. The script installs pytest (and make or patch where they are missing), stops with a message that names any missing tool or kit, and then runs `make test`.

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
| signoff | extraction and sign-off |

## 5. Cells

The cells built so far are listed below. Width and transistor count are printed by `python3 -m rosum.layout`, and the area is the figure rosum_xor2tg_1.area_um2 of `signoff run signoff/rosum.toml`, both from the run of 2026-12-19 that produced the committed LEF. Delay and switching energy follow with the characteriser.

| Cell | Function | Width (sites) | Width (um) | Area (um2) | Transistors |
|---|---|---|---|---|---|
| rosum_xor2tg_1 | X = A ^ B | 10 | 4.80 | 18.14 | 10 |

rosum_xor2tg_1 passes A through two inverters (An, Ab) and B through one (Bn). One transmission gate passes An while B is high and the other passes Ab while B is low, so every input pin reaches gates only and X is driven through one transmission gate from a static inverter. The transmission gates and the A and An inverters have the widths of sg13g2_inv_1 (NMOS 0.74 um, PMOS 1.12 um). The B inverter drives only the four gates of the pair and is 0.55 um and 0.84 um.

The B inverter stands in a strip of its own with its supply at the left edge. The other eight transistors share one strip in the order An, TG1, X, TG2, Ab, An inverter, supply, A inverter, An. No supply strap lies between Bn and the transmission gates, so Bn reaches the PMOS gate of TG1 in poly over the channel and the NMOS gate of TG2 along the bottom lane, while B runs in poly from its own gate to the other two. An reaches TG1 along the top lane. The cell is 2 sites wider than sg13g2_xor2_1 (8 sites, 10 transistors) and 1 site wider than the first review asked, and its row in signoff/pending says what stands in the way.

## 6. Repository

The folders of the repository are listed below.

| Folder | Contents |
|---|---|
| tech/ | the rule table |
| cells/ | library.toml, the layout description and the schematic of each cell |
| rosum/ | the Python package (generator, LEF writer, characteriser, views, metrics) |
| lef/ | committed LEF views, copies of the built ones |
| signoff/ | sign-off configuration, the locked limits and pending |
| tests/ | pytest tests, cases/ (inputs written here), fixtures/ (files from elsewhere), faults/ |
| doc/ | design review, datasheet and paper comparison |
| .ci/ | the CI script |
