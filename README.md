# uc-slices

uc-slices is a library of full-custom cells for a four-lane MOS current-mode logic (MCML) data slice on IHP SG13G2. Each lane carries differential CML data through a delay cell, a buffer, an XOR2, an AND2 and a MUX2 on a switchable 1.2 V supply. Its mode bits come from an always-on 3.3 V control domain through isolation cells and level shifters, which are in the library too. Every cell is pitch-matched to one slice template (`ucslices/template.toml`), so the lanes tile by abutment and the row cells share rows with the kit's own cells.

## Cells

| Cell | Function | State |
|---|---|---|
| ucml_buf | Z = A | built at the chosen point of `doc/speed.md` (0.34 V, 120 uA): drc, lvs, pex, lef, original, logic, its spec rows and the CML table with its chain figures pass; 15.84 um by 3.78 um |
| ucml_buf2 | Z = A, twice ucml_buf's drive | built, with the same checks as ucml_buf, on the lane's net F; 30.24 um by 3.78 um |
| ucml_xor2 | Z = A ^ B, B at CMOS level | built: drc, lvs, pex, lef, original, logic and its swing rows pass in `signoff run`; CML table rows with B at 0 and at 1 |
| ucml_and2 | Z = A & B, with a dummy pair for equal loading | pending |
| ucml_mux2 | Z = S ? D1 : D0 | pending |
| ucml_dly | Z = A, delay set by FAST and SLOW | built: drc, lvs, pex, lef, original, logic, its four spec rows and its planted fault pass in `signoff run`; CML table rows at its four settings; 88 sites, 159.7 um2 |
| ucml_bias | VBN and VBP from IREF, swing held by a replica loop | pending |
| ucml_tap | lane supply and bias entry, well ties, bias decoupling | pending |
| ucml_end | closes a lane | pending |
| ls_up | 1.2 V to 3.3 V shifter, output 0 without VDD | built: drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, its four spec rows and the routed block pass in `signoff run`; 15 sites, 54.4 um2 against the 50 um2 goal |
| ls_dn | 3.3 V to 1.2 V shifter with true and complement outputs | pending |
| iso_lo | X = A & !ISO | built: drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and the routed block pass in `signoff run` |
| iso_hi | X = A or ISO | pending |
| slice_1 | one lane tiled from the leaf cells | tiled and routed from ucml_dly, ucml_buf2 and ucml_xor2 with the echo path: drc, lvs, pex, lef, original, logic (on a model from the CML tables and Liberty files) and the routed block pass in `signoff run`; slice_1_swing misses (doc/speed.md); 118.56 um by 7.56 um, 962.28 um2 as signoff measures it against the 900 um2 goal |

A pending cell is still listed in the sign-off configuration. Its checks fail and are printed with their reason from `signoff/pending`.

## Setting up

On a fresh machine of the project's kind, as root, this runs the whole CI job. It installs what is missing, builds a Python 3.11 venv in `.venv`, runs the tests and then `make check`:

```
bash .ci/run
```

To pass the tests alone:

```
python3.11 -m venv .venv && .venv/bin/pip install -r requirements.txt && .venv/bin/python -m pytest
```

The package is not installed, so every command below is run from the repository root with the venv's Python. Either activate the venv first, after which `python` is the venv's own:

```
source .venv/bin/activate
python -m ucslices build ucml_buf
```

or call its interpreter by path, as the Makefile does:

```
.venv/bin/python -m ucslices build ucml_buf
```

The tables below write `python` for either.

## Tests

```
.venv/bin/python -m pytest
```

`make test` runs the same. The tests are for the project's own code and never repeat what `signoff` checks.

## Commands

Every command writes only under `build/`.

| Command | Writes |
|---|---|
| `python -m ucslices build CELL` | build/gds/CELL.gds, build/lef/CELL.lef |
| `python -m ucslices build CELL --variant min` | build/variants/CELL_min.gds, .lef and .cdl, the cell's minimum-rule variant, as the Area document describes |
| `python -m ucslices area` | the table of cell areas in doc/area.md, the one command that writes outside build/. It reads the area figures of the last runs of signoff/ucslices.toml and signoff/variants.toml, and stops when one is missing or its cell did not pass lvs |
| `python -m ucslices char --corner C [CELL ...]` | build/char/mcml_C.csv for the MCML cells, a row for each mode, and build/lib/ucslices_C.lib for the CMOS row cells, from the netlists that `signoff extract` wrote, two ngspice sessions at a time (`--jobs N`) |
| `python -m ucslices verilog [CELL ...]` | build/verilog/CELL.v, with specify delays from the char tables (MCML) or the Liberty files (CMOS) |
| `python -m ucslices hand --corner C [CELL ...]` | nothing. It prints each row of build/char/mcml_C.csv beside its hand figures (Ibias R, 0.69 R C_L and others), and stops when a figure is more than 30% from its hand value. Without cell names it takes the cells without modes |
| `python -m ucslices balance CELL ...` | nothing. It prints the coupling of each differential pair of an extracted MCML cell into VBN and VBP, and the kick that the difference gives the bias at every edge, and stops past 2 mV unless `signoff/pending` lists the cell as a known miss (a row `balance:CELL`) |
| `python -m ucslices headroom --corner C [CELL ...]` | build/headroom/C.csv, Vds - Vdsat of every stacked device of the MCML gates in each input state, and build/headroom/currents_C.csv, each cell's supply current. It stops when a conducting device misses its budget in `doc/headroom.md` |
| `python -m ucslices density DEF --currents CSV ... --lef LEF ...` | build/density/DESIGN.csv, the DC current of every supply segment and via of a routed block against the kit's limit, with the worst drop on VDD and VSS. It stops when a segment is over its limit |
| `python -m ucslices.post greater NAME SOURCE ...` | nothing. It prints `NAME = value`, the greater of the SOURCE figures that a bench printed in `$SIGNOFF_DIR/run.log` (`lesser` picks the lesser, `--log FILE` reads another log). `signoff` runs it after the ls_up benches |
| `python -m ucslices.eyerate rate NAME FULL` | nothing. It prints `NAME = value`, the PRBS7 rate in Gb/s at which the eye in the `eye_RATE` files of `$SIGNOFF_DIR` closes to half of the printed differential swing FULL, and each rate's opening. `signoff` runs it after the slice_1 bench, and `python -m ucslices.eyerate source benches/prbs7.inc` writes that bench's PRBS7 source |
| `python -m ucslices slice --lanes N` | the tiled core and the routed block under build/block/ (slice_N.v, slice_N_core.tcl, .odb, .def, .gds, .log), build/lef/slice_N.lef, build/gds/slice_N.gds and the schematic build/cdl/slice_N.cdl. Only N = 1 is built so far |
| `python -m ucslices ssn --pkg tests/cases/bondwire.yaml --delay on/off` | not written yet: build/ssn/ rows of peak-to-peak supply and output noise |
| `make check` | builds everything and runs `signoff run signoff/ucslices.toml` (typ and slow) |
| `make corners` | the same for fast, sf and fs |
| `make views` | copies build/ views into the committed folders |

`--kit` and `--template` belong to `python -m ucslices` itself, so they go before the command name:

```
python -m ucslices --template my_template.toml build ucml_buf
```

`--template` names another slice template than `ucslices/template.toml`, and only `build` reads it. `--kit` can only be `ihp-sg13g2`, which is also its default. A template value out of range, such as a width below the kit's minimum, a track outside the row or an NWell edge outside the cell, stops the build with one line that names the key.

`doc/liberty.md` describes how the Liberty files of the row cells are characterised, and gives their main figures.

The Area document gives every built cell's area beside that of its minimum-rule variant, the same circuit drawn without the slice template, and that of the kit's nearest cell, and says what the template costs in each.

The Makefile splits `make check` into targets that can each be rerun alone:

| Target | Runs |
|---|---|
| `build` | `python -m ucslices build CELL` for every cell in `CELLS`, one process each |
| `variants` | the minimum-rule variant of every cell in `VARIANTS`, then `signoff run signoff/variants.toml --only drc,lvs` (about 35 s with `-j2`) |
| `area` | `python -m ucslices area`, not part of `make check` |
| `block` | `flow/echo.tcl` in OpenROAD, one thread |
| `slice` | `python -m ucslices slice --lanes 1`, which runs `flow/slice.tcl` in OpenROAD, one thread |
| `extract` | `signoff extract signoff/ucslices.toml` on the same cells |
| `char` | `python -m ucslices char` at the typ and slow corners, for the built cells that it knows |
| `density` | `python -m ucslices headroom` at the fast and slow corners for the cells' currents, then `python -m ucslices density` on the routed slice at both |
| `hand` | `python -m ucslices hand --corner typ`, the extracted char table beside the hand figures, then `python -m ucslices balance` on every MCML cell |
| `verilog` | `python -m ucslices verilog` on the same cells |
| `signoff` | `signoff run signoff/ucslices.toml`, whole |
| `views` | copies build/lef into lef/, build/cdl and build/verilog into cells/, build/char into doc/char/ and build/lib into lib/ |
| `clean` | removes build/ |

`make corners` fails for now, because the configuration for the fast, sf and fs corners is not written yet. CI never runs `make views`. The committed views are updated by hand, and signoff's rebuilt check compares each of them with the copy that CI has just built.

## Block flow

The double-height row cells were first proven in a small routed block, the echo path of one lane, which `make block` still builds as the smallest model of the flow. The block that signoff's routed check reads is now the one-lane slice (see below). EN (1.2 V) is buffered by a kit `sg13g2_buf_1`, shifted to 3.3 V by ls_up, clamped by iso_lo while ISO is asserted, and leaves as ENECHO. The netlist is `flow/echo.v`, and `flow/echo.tcl` is the whole flow. It reads the tech LEF and tracks of the OpenROAD-flow-scripts platform under `$FLOW_HOME/platforms/ihp-sg13g2`, the kit's cell LEF and GDS, and our `build/lef` and `build/gds`.

| Command | Writes |
|---|---|
| `make block` | build/block/echo.odb, echo.def and echo.gds, with the router's violations in echo_drc.rpt |

The core has four rows. The two tall cells are fixed side by side at the left of the lower row pair in R0, so their VSS rails lie on the pair's outer rails and their VDD rail on the shared middle one. The placer puts the buffer anywhere, and the gaps are filled with `sg13g2_fill_*`.

VDD and VSS come on Metal1 rails and one pair of Metal4 straps right of the tall cells. The straps must not cross a tall cell, because pdngen would drop a VDD via stack onto the middle rail straight through the cell's VDDH track, and neither `check_power_grid` nor the router reports that short. VDDH is a second pdngen pass. Its Metal3 stripe lies on the cells' VDDH track and runs in from the left edge of the block until the first VDD via stack, and a Metal4 strap over the tall cells holds it to the grid, since pdngen deletes a stripe that only touches cell pins. The script reads the track's height from the cells' LEF, and it stops when a tall cell is not two rows high, when its VDDH track does not cross the whole cell or sits at another height than the other's, or when the stripe does not cross every tall cell.

After `detailed_route` the script stops on any violation or unrouted net. It then writes the DEF and has `$FLOW_HOME/util/def2stream.py` merge the cells' GDS into it. On this kit the layer map writes pins on the drawing datatype as well as the pin datatype, so no pin shape needs to be copied before DRC.

`make block` takes about 7 s.

## The one-lane slice

`python -m ucslices slice --lanes 1` builds slice_1, one lane of the data slice with its echo path. The lane's instances and nets are described once, in `ucslices/slice/lane.py`. The command writes the schematic `cells/slice_1.cdl` from that description (through build/cdl and `make views`) and the Verilog netlist that OpenROAD reads, so neither is ever taken from the layout.

The lane core is ucml_dly, ucml_buf2 and ucml_xor2, abutted left to right in the lower row. The tiler reads their LEFs and places each cell where the one before ends. It stops with one line when a LEF is missing or garbled, when a cell is not a 3.78 um block, when a pin on a shared edge has no partner of the same net at the same heights on the same layer, or when two shapes of different nets (or an obstruction) touch across the edge. Z and ZN meet the next A and AN on the data tracks, and VBN, VBP and the supply straps meet at their fixed heights, so the nets inside the core are joined by abutment alone and the router leaves them (they are marked special).

Until ls_dn and ucml_bias exist, the mode bits, their complements and the bias are ports of the block:

| Port | Dir | Meaning |
|---|---|---|
| D, DN | in | lane data, ucml_dly's A and AN, on the block's left edge |
| Q, QN | out | ucml_xor2's Z and ZN, routed to the top edge |
| FAST, FASTN, SLOW, SLOWN | in | ucml_dly's delay setting at 1.2 V |
| POL, POLN | in | ucml_xor2's lower pair (B, BN) at 1.2 V |
| EN | in | 1.2 V, into ls_up |
| ISO | in | 3.3 V, iso_lo's clamp |
| ENECHO | out | EN through ls_up and iso_lo, 3.3 V |
| VBN, VBP | in | bias, on the Metal3 tracks at the block's left edge |
| VDD, VSS, VDDH | supply | Metal4 straps |

ucml_xor2's FEED and FEEDN stay open until ucml_mux2 takes them. The other signal ports are placed on the top edge over the lane.

`flow/slice.tcl` builds the block from the core that the tiler wrote (build/block/slice_1_core.tcl). The block is two rows high, so that the tall cells fit. The core is fixed at the left edge of the lower row, and ls_up and iso_lo are fixed right of it, six sites away. The rows start at the core's right edge, and a placement blockage keeps the first site free of fillers. A kit filler there would bring its NWell, which starts lower than the blocks' own, within 0.31 um of the lane's last NMOS (NW.d).

The Metal3 tracks of this block are set in 0.42 um steps, the layer's own pitch and the template's track, where the platform's script uses 0.48 um. On the platform's grid no track lands above ucml_xor2's B and BN pins. The router is also asked for six access points a pin, since with the default it takes a planar access into a block's own obstruction for B and BN and never looks for the via access above them.

The supply grid is a pair of Metal4 straps (VSS, VDD) every 20.25 um over the lane, which drop Via3 onto the cells' Metal3 straps, one VDD strap between the lane and the tall cells and one VSS strap over ls_up. The pitch is the lane width over the fewest pairs that keep it at or under 24 um. ucml_buf2 draws the most, 240 uA over 30.24 um (8.6 uA/um at fast), so no span between two straps draws more than 0.21 mA, under half of what the 0.44 um Metal1 rail may carry at the kit's 1 mA/um, which leaves room for a rail shared by two flipped lanes. VDDH comes as in the echo block, a Metal3 stripe on the tall cells' track (in from the right edge here) with a Metal4 strap over iso_lo.

The run takes about 20 s. `signoff run signoff/ucslices.toml --only drc,lvs,pex,lef,routed` gives for slice_1:

| Check | Result |
|---|---|
| drc | no violation |
| lvs | 47 devices and 18 ports match |
| pex | 222 fF of wiring |
| lef | size 117.6 by 7.56 um, 18 pins, no metal outside a PIN or OBS |
| original | differs from all 168 kit cells |
| routed | uses ucml_dly, ucml_buf2, ucml_xor2, ls_up and iso_lo as now drawn; drc no violation; lvs 47 devices match |
| slice_1.area_um2 | 954.5 um2 (the layout's extent with the rails, straps and wells past the boundary) against the 900 um2 goal, open in `signoff/pending` |

ls_dn and iso_hi stay open for the routed check, since neither is drawn. The delays of `cells/slice_1.v` are sums of the cells' CML table rows, taken at three gates a side, and of Liberty arcs at 23.4 fF, without the slice's own loads and wiring, so they are not the slice's delays. D to Q is longer than on the extracted slice and ISO to ENECHO shorter, and min is typ, not a fast-corner figure.

## Sign-off

Sign-off is the `signoff` command, which is installed on the machine (`/usr/local/bin/signoff`) and is not part of this repository. `signoff help` describes it. We configure it in `signoff/ucslices.toml`, which includes the specification's locked limits (`signoff/ucslices.limits.toml`). That file is a locked copy and is never edited here.

Only a last line of `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, each row with its reason, so the run is not a failure but the library is not signed off either. `SIGNOFF FAIL` and `SIGNOFF ERROR` fail `make check` and CI.

The same machine provides the other tools that the flow and `signoff` use: ngspice, Magic, Netgen, KLayout, OpenROAD, OpenSTA and Yosys, with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. Note that the machine's `PDK` variable names another kit, so our ngspice runs set `PDK=ihp-sg13g2` before they read the kit's `.spiceinit`.

## Python packages

`requirements.txt` pins every Python package that the project imports, with their dependencies, at the versions we build with. The packages named in the statement of work (PDKMaster, c4m-flexcell and c4m-pdk-ihpsg13g2) are all served from PyPI, so none was replaced.

## Design review

The reviews of the plan are kept in `doc/design_review.rst`, with the fix for each failing case and the test or run that covers it. `doc/review2.md` gives the study runs of the second review, and `doc/cell_rules.md` collects the rules that the reviews added for the cells still to come.
