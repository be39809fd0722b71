Layout generation of the sweep5v slices
=======================================

1. Design
---------

Every slice of the library is drawn by the project's own generator inside one fixed slice frame. Two OR-Tools CP-SAT models decide what the generator draws. The placer gives each transistor its gate column, and the router gives each gate its poly contact row and each net its met1 tracks. The generator, sweepflop/draw.py, then writes the GDS with klayout.db. The solvers' outputs are built files in build/place/ and build/route/, and no layout of a slice is committed.

The flow of one slice is shown below, as ``make`` runs it for each of sweep5v_flop_r and sweep5v_flop_i.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Step
     - Command
     - Output
   * - Placement and routing
     - ``python3 -m sweepflop.route --cell CELL --cdl SCHEMATIC``
     - build/place/CELL.toml, the column order, and build/route/CELL.toml, the column order with its track plan
   * - Drawing
     - ``python3 -m sweepflop.draw``
     - build/gds/CELL.gds
   * - Grid check
     - ``python3 -m sweepflop.gridcheck``
     - a refusal of the build if any route or band is off its place
   * - Views
     - ``python3 -m sweepflop.views``
     - build/mag/CELL.mag and build/lef/CELL.lef through Magic

``python3 -m sweepflop.place`` still writes the placer's best order alone, and ``python3 -m sweepflop.route PLACEMENT`` routes an order that is given, such as tests/cases/plan_r_hand.toml.

2. Frame
--------

The frame is the same for every slice of every circuit and sizing, so any two slices abut. Its numbers live in sweepflop/frame.py, which takes no input, and doc/frame.rst is generated from it with each band edge and the kit rule behind it. The slice is 15.36 um wide and 7.20 um tall, with an area of 110.59 um2. The N and P diffusion rows are each 0.84 um tall, and the six channel rows lie at y = 2.40 to 4.80 um in steps of 0.48 um. The CLK_N track runs on met2 along the first channel row, and the D and Q stubs run on met2 along the third. Gate columns lie at x = 0.48 (2k + 1) um, and columns 1 to 14 are usable.

The first frame followed the widest device of R, so its diffusion rows were 1.68 um tall and the slice was 8.64 um tall with an area of 132.71 um2. Folding R's four 1.68 um forward devices into two 0.84 um fingers each lowers the slice to 7.20 um with the same six channel rows, which saves 16.7% of the area of every slice.

3. Placer
---------

The placer, sweepflop/place.py, places the transistors of one schematic in the two diffusion rows. An nfet goes in the N row and a pfet in the P row. A device wider than 0.84 um is folded into k = ceil(W / 0.84) fingers of W / k on adjacent gate columns, whose inner diffusion they share. A fold whose finger width would leave the 0.005 um grid is refused.

The model has these variables.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Variable
     - Meaning
   * - column
     - the gate column of each finger, 1 to 14, all different within a row, and consecutive for the fingers of one device
   * - flip
     - whether each device has its drain or its source on the left of its first finger; its fingers alternate
   * - shared poly
     - for each N and P finger on one gate net, whether they stand in one column and share one poly gate

Two fingers on adjacent columns of one row must meet on the same net, so they share their diffusion. Any other pair keeps at least one gate column apart, which makes each diffusion break cost a whole gate pitch of 0.96 um. The leftmost D contact stays at least two grid steps left of the electrode at x = 7.68 um and of the rightmost Q contact, so that the met2 D and Q stubs keep their spacing.

The objective is the channel density first and the width in columns second. The channel density is the largest number of nets whose spans cross any cut between two grid positions, counting every net but the supplies, and it bounds the number of rows the router needs. The width is the rightmost gate column used. A circuit whose fingers need more than 14 columns is refused before the solver runs, and one that needs more through its breaks is refused as infeasible.

3.1 Long devices
~~~~~~~~~~~~~~~~

A device longer than 0.5 um covers m adjacent gate columns with no diffusion contact between them, and its gate is centred on the contact position that it replaces. The longest gate that m columns hold is m x 0.96 um less the 0.17 um contact (licon.1) and less twice the 0.145 um that the frame keeps between a 0.5 um gate and its diffusion contact (licon.11). sweepflop/frame.py computes it, gives a device the fewest columns that hold its length, and lists the two long values in doc/frame.rst. The longest gates are as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Gate columns
     - Longest gate (um)
   * - 1
     - 0.50
   * - 2
     - 1.46
   * - 3
     - 2.42, the most columns that one device covers

A long device is not folded, so the placer gives it one finger. Its column c ranges from 1 to 15 - m so that it ends inside the frame, and no other finger of its row starts on the columns that it covers, though the other row may. Its diffusion contacts lie at x = 0.96 c and x = 0.96 (c + m) um, and its gate counts toward the channel density at the centre between them. A neighbour shares its diffusion when that neighbour stands in column c + m, and the width counts the last column that the device covers. An N and a P device on one gate net share a poly gate only when they stand in one column with equal spans. The plan names a long device once, in the first column that it covers, and the number of its columns follows from its length. Devices of 0.5 um keep the model of the previous section unchanged, and R places to the same column order.

The placer refuses the cases below before the solver runs, with the status REFUSED on the error.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Case
     - Refusal
   * - a gate longer than 2.42 um
     - names the device, its length and the three-column limit
   * - a gate shorter than 0.5 um (hvpoly.13) or off the 0.005 um grid
     - names the device and its length
   * - a long device wider than the 0.84 um row
     - a long device is not folded
   * - fingers and long devices of one row that cover more than 14 columns
     - names the row and the columns it needs

A row whose columns fit only without its diffusion breaks is left to the solver, which proves it INFEASIBLE. An error from a solver run carries the solver's status name, such as INFEASIBLE or FEASIBLE.

3.2 Orders that the router refuses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The placer knows the channel density but not the router's riser and pad rules, so its best order need not route. Circuit I's does not. In its best orders one contact column has SB on the N side under Q on the P side, and Q must come down to the data row there, which holds SB to the first row and leaves MA's riser no way past it elsewhere.

``python3 -m sweepflop.route --cell CELL --cdl SCHEMATIC`` therefore asks the placer for its orders best first. The first is the proven optimum of Section 3. After it, every order of each objective value in turn is listed by one search, which must end OPTIMAL, with every order found, or INFEASIBLE, with none. An order that the router proves INFEASIBLE is refused and the next is routed. Any other status of either solver fails the build, and so does a listing whose conflicts pass the limit, which the solver does not always stop at. The first order that routes is written with its track plan, so the result is the placer's best order among those that route. At most 1,000 orders may be refused.

4. Router
---------

The router, sweepflop/route.py, takes a column order and writes the track plan that the generator reads. Each gate gets its poly contact row. A gate whose N and P fingers share a gate net gets one poly and one or more contact rows, and a split gate gets one contact on each half. Each in-slice net gets the channel rows of its met1 tracks, and a track joins all of the net's diffusion contacts and its gate contacts on that row. The model holds these rules.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Rule
     - Reason
   * - tracks of different nets on one row keep a grid step between their ends
     - met1 spacing of 0.14 um (met1.2) with tracks 0.23 um wide and ends 0.145 um past their last contact
   * - the via pads of CLK_N on the first row and of D and Q on the third stay outside other nets' tracks
     - met1 spacing against the pads under the met2 tracks
   * - li1 risers of different nets in one contact column end at least two rows apart
     - li1 spacing of 0.17 um (li.3) between the 0.34 um pads over each end
   * - the two contacts of a split gate are at least two rows apart, the N one lower
     - the same li1 spacing, and poly spacing between the two halves
   * - a track joins at least two points
     - a single met1 pad is under the kit's minimum met1 area
   * - a CLK_N track off the first row is tied to it by a shared gate with contacts on both rows
     - CLK_N reaches its met2 track only through via stacks on the first row
   * - at most the frame's six channel rows are used
     - the frame fixes the rows
   * - a poly contact on a column that the other row's long gate covers keeps off the rows near that gate's end cap
     - poly spacing of 0.21 um (poly.2); under a long P gate the N contacts may not use the top row, and over a long N gate every row is clear

The objective is the wire length in grid steps of 0.48 um. It adds the length of each met1 track, the length of each li1 riser from its diffusion row to the farthest track of its net, the length of each split gate's poly from its diffusion row to its contact, and one step for each poly contact. A column order that is given, such as tests/cases/plan_r_hand.toml, can be routed without the placer.

4.1 Long gates
~~~~~~~~~~~~~~

The generator draws a long device as one gate of its own length over unbroken diffusion, centred midway between its two end contacts, which for two columns is the contact position that it replaces and for three the middle gate column. Its gate reaches the channel as a 0.5 um poly neck on its first column, so the router keys its contact to the column where the plan names it, as for a short gate. An N and a P device of one gate net in one column share that neck even when their lengths differ. The generator draws only the longest gate of two or three columns, 1.46 or 2.42 um, which are the lengths that the least-change search lists, and refuses one in between with a message, since the neck of a shorter gate at its first column would stand over the diffusion. tests/test_long_gates.py draws a five-device latch with a 2.42 um N keeper and a 1.46 um P keeper on one neck and runs it through signoff drc and lvs, and a copy with one contact moved to the top row under a long P gate fails drc on poly.2, as the router's rule says.

5. Solver runs
--------------

Both solvers run with one worker, random seed 1 and a limit of 400,000 conflicts, never a time limit. A result other than OPTIMAL fails the build and names the solver's status. FEASIBLE at the limit means that the search stopped before it proved its answer, INFEASIBLE means that the circuit does not fit the frame, and UNKNOWN means that the limit came before any solution. Every run prints the conflicts used against the limit. The count that the solver reports at a stop can pass the limit, as in the tests where a limit of 100 conflicts stops the placer at 272.

6. Checks of a drawn slice
--------------------------

Every emitted layout is judged by signoff's drc and lvs, which read only the GDS and the schematic and never see solver data. Every drawn slice is also listed as a three-slice array, so that drc judges its seams, and sweep5v_shift3_rir abuts R, I and R so that drc and lvs judge the seams between two circuits.

The project's own check, sweepflop/gridcheck.py, judges only what drc and lvs do not. It reads the GDS and the frame module and nothing else, and it fails the build when any of the following is off its place.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Group
     - Items
   * - bands
     - the outline, HVI, n-well, HVNTM, NSDM, PSDM, NPC, the met1 rails and the two tap strips, each one rectangle at its frame edges
   * - diffusion
     - N pieces end at the top of the N row and P pieces start at the bottom of the P row, all clear of the side keep-out
   * - contacts
     - poly contacts on a gate column and a channel row, diffusion contacts on a contact column inside their row, tap contacts on the grid at the strip centre, mcon and via on the grid at a channel row or rail centre, via2 at the electrode
   * - routes
     - poly necks on gate columns and long gate bodies 1.46 or 2.42 um long centred between contact columns two or three apart, met1 tracks on channel rows, li1 on the 0.48 um grid, met2 on the clock or data row, the met3 electrode at x = 7.68 um up to the top edge
   * - pins
     - VGND and VPWR on the rails, CLK_N across the full width on the clock row, D from the left edge and Q to the right edge on the data row, each with one label on its shape

signoff's drc, which runs the kit's KLayout deck and Magic's rules, does not report a 5 V diffusion or tap closer than 0.18 um to the HVI edge (hvdifftap.22) or an implant closer than 0.13 um to a tap of the other type (psd.7). The frame module's relations hold both spacings at the tap strips, and the grid check holds each tap strip and implant band at its frame edge, so that together they stand in for these two rules.

The generator itself checks the plan against the schematic before it draws. It refuses a device left out, a fold of the wrong count, neighbours that meet on two nets, a gate contact without its track and a track with fewer than two points. It does not judge spacing between shapes of different nets, which is signoff's part, so a plan that breaks spacing is drawn as given and fails there.

7. Result for sweep5v_flop_r
----------------------------

The table below gives R as the ``make views`` stage of .ci/run draws it on this step's closing commit. Both solvers run with one worker and a fixed seed, and the unit tests hold their output for R equal to tests/cases/plan_r_routed.toml.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Placer
     - OPTIMAL, 2,878 conflicts of 400,000
   * - Channel density
     - 4 nets
   * - Gate columns used
     - 12 of 14, with column 6 left empty as the one diffusion break
   * - Folded devices
     - XNF1, XPF1, XNF2 and XPF2, two fingers of 0.84 um each, 22 drawn transistors for 18 in the schematic
   * - Shared poly gates
     - 7 of the 11 occupied columns
   * - Router
     - OPTIMAL, 268 conflicts of 400,000
   * - Wire length
     - 94 grid steps
   * - Channel rows used
     - 0, 1, 3, 4 and 5 for contacts and met1 tracks, and row 2 for the met2 D and Q stubs
   * - Tracks
     - MA and SA on row 1, CKB on row 3, M and Q on row 4, CLK_N on row 5
   * - Height and area
     - 7.20 um and 110.59 um2, against 8.64 um and 132.71 um2 in the first frame
   * - signoff drc and lvs
     - pass on sweep5v_flop_r and on the array sweep5v_shift3_r

The channel density and the wire length are the solvers' own figures. tests/test_place.py and tests/test_route.py count both again from the plan, apart from the models, and get 4 and 94.

8. Result for sweep5v_flop_i
---------------------------

The table below gives circuit I at its seed as ``make views`` draws it on this step's closing commit. Its four keepers are 2.42 um long, so each covers three gate columns. Its Q pull-down XN4 is 0.42 um wide and 1.46 um long and covers two (doc/readings.rst, Section 5.5). The other forward devices XN2, XP3 and XP5 fold into two fingers each.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Placer, first search
     - OPTIMAL, 406 conflicts of 400,000
   * - Orders refused by the router
     - 70 better orders, each proved INFEASIBLE
   * - Order drawn
     - the 71st, channel density 5, 14 of 14 gate columns, no shared poly gates, found by a listing of 2,244 conflicts
   * - Router
     - OPTIMAL, wire 178 grid steps, 6 tracks on channel rows 0, 1, 2, 4 and 5
   * - Tracks
     - MB and SB on row 1, Q on row 2, M on row 4, MA and SA on row 5
   * - Height and area
     - 7.20 um and 110.59 um2, the same as R
   * - Drawn transistors
     - 17 for the 14 of the schematic, with l = 2.42 on XN1, XP2, XN3 and XP4 and l = 1.46 on XN4 in the extracted netlist
   * - signoff drc, lvs and pex
     - pass on sweep5v_flop_i, on sweep5v_shift3_i, on sweep5v_shift3_rir and on sweep5v_shift3_r_ii_i
   * - Time of ``python3 -m sweepflop.route`` on I
     - about 11 s on one core, most of it in the placer's listings

9. Result for sweep5v_flop_ii
----------------------------

The table below gives circuit II as ``make views`` draws it, reading ii_one at the study's sizing with its keepers N1 and N3 1.46 um long and N3 0.63 um wide (doc/readings.rst, Section 5.6), so that each keeper covers two gate columns. Every other device is 0.50 um long, and the four forward devices XN2, XP3, XN4 and XP5 fold into two fingers each.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Placer, first search
     - OPTIMAL, 846 conflicts of 400,000
   * - Orders refused by the router
     - 829 better orders, each proved INFEASIBLE, of the 1,000 that the build allows
   * - Order drawn
     - the 830th, channel density 4, 14 of 14 gate columns, 1 shared poly gate (XNCK with XPCK on CLK_N), found by a listing of 12,451 conflicts
   * - Router
     - OPTIMAL, wire 205 grid steps, 10 tracks on channel rows 0, 1, 3, 4 and 5
   * - Tracks
     - MB and SB on row 0, CKB and Q on row 1, CLK_N, MA and SA on row 3, CKB on row 4, M and Q on row 5
   * - Height and area
     - 7.20 um and 110.59 um2, the same as R and I
   * - Drawn transistors
     - 20 for the 16 of the schematic, the four forward devices as two fingers each, with l = 1.46 on XN1 and XN3 and w = 0.63 on XN3 in the extracted netlist
   * - signoff drc, lvs, pex and original
     - pass on sweep5v_flop_ii, on sweep5v_shift3_ii and on sweep5v_shift3_r_ii_i, which abuts R, II and I so that every seam between the circuits is judged with sweep5v_shift3_rir
   * - Time of ``python3 -m sweepflop.route`` on II
     - 3.7 to 6.1 minutes on one core in four runs, nearly all of it in the router's proofs of the 829 orders

10. Planted faults
------------------

The patch tests/faults/spacing_dropped.patch removes the router's met1 spacing constraint between different nets on one row. Without it the router puts the tracks of M, MA, Q and SA of R on row 1 at the same wire length of 94 steps. On the routing grid they merge into one met1 shape, which DRC cannot see, and the grid check passes it too. Two fault entries of signoff/sweep5v.toml catch it. spacing_dropped_lvs redraws R with the patched router and fails signoff lvs on sweep5v_flop_r. spacing_dropped_router_test runs the router's test on tests/cases/route_spacing.toml, where two crossing nets are cheapest on one row (37 steps) and the spacing puts them on two (39 steps).

Two faults test circuit I, and each draws the slice again from a patched schematic in a copy of the project. tests/faults/d_clk_swapped.patch moves every device terminal of I on D to CLK_N and every one on CLK_N to D, and leaves the port list as it is. The generator draws that too, since D may then reach its pin through a gate contact on the data row and CLK_N its met2 track through a via stack at a diffusion contact on the clock row. lvs matches the patched layout to the patched schematic, and the fault entry d_clk_swapped_logic expects signoff logic to fail on sweep5v_flop_i. tests/faults/feedback_cut.patch moves the drain of keeper XN1 from MB, the master node that it holds low, to VGND, and the fault entry feedback_cut expects spec retention_i to fail on the extracted slice. ``signoff run``'s faults check applies both.

tests/faults/ii_slave_on_clk_n.patch gives the pass pair XT3 and XT4 and the clock gate XP6 of II's slave CLK_N in place of CKB, so that both stages are transparent while CLK_N is high and the clock inverter drives nothing. The patched schematic places and routes in the frame, and the fault entry ii_slave_on_clk_n_logic expects signoff logic to fail on sweep5v_flop_ii.
