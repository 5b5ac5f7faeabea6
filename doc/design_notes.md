# Design notes for the power cells and the primitives

## The cells

Each power cell of the stage is an sg13_lv_nmos common-source array under an sg13_hv_nmos cascode array. The LV array has l = 0.13 um and the HV array l = 0.45 um on thick gate oxide. The LV drain strap and the HV source strap are one strap, the middle net, drawn once in Metal2 to Metal5. The two arrays are centred on each other, and each cell sits in its own closed p+ guard ring with a second p+ tie between its two arrays.

The LV widths are in the ratio 16 : 12 : 7 at 25 um of LV width per count times the scale s, and each count takes 4 fingers in both devices. The HV widths are k times the LV widths. The cells are drawn at s = 1 and k = 2.5, and the hand-written schematics in blocks/pa_stage carry the same sizes. Each HV array is written there as one instance a count of four fingers, for the reason given in section Decoupling.

| Cell | LV w | HV w | Fingers in each device | LV finger width | HV finger width |
|---|---|---|---|---|---|
| pa_cell_400 | 400 um | 1000 um | 64 | 6.25 um | 15.625 um |
| pa_cell_300 | 300 um | 750 um | 48 | 6.25 um | 15.625 um |
| pa_cell_175 | 175 um | 437.5 um | 28 | 6.25 um | 15.625 um |

Since width and finger count both scale with the count, the three cells share one finger, one line width and one pitch. They differ in finger count and strap height only.

| Pin | Net | Layer | Drawn on |
|---|---|---|---|
| IN | LV gates | Metal1 | the LV gate bar |
| MID | LV drain and HV source | Metal2 | the middle strap |
| CG | HV gates | Metal1 | the HV gate bar |
| OUT | HV drain | Metal2 | the HV drain strap |
| VSS | LV source and the bulk of both devices | Metal2 | the source tie strap, which joins the source strap to both sides of the guard ring |

Each pin is a label on the text datatype of its layer, placed at the centre of its shape.

### Finger lines

The fingers are vertical and share diffusion, so an array of n fingers has n + 1 lines, alternately source and drain from a source line on the left. Every source and drain line carries contacts under Metal1 and Via1, Via2, Via3 and Via4 stacked over it, so Metal1 to Metal5 run in parallel along the finger. A line takes as many columns of contacts as its width and its diffusion hold, up to four, and as many columns of each via as its width holds, up to three. More columns would need the wider array spacings of Cnt.b1 and V1.b1. A least line of 0.21 um takes one column of each. The power cells' lines of 0.88 um take two columns of each via and, between two gates, two columns of contacts. Metal2 to Metal5 of a source line continue down into the source strap, and those of a drain line up into the drain strap. The line width is set by the current and is worked out below. At the design current both arrays are drawn at one finger pitch of 1.12 um, set by the LV array's line width and the metal spacing.

A line carries what its finger collects on the far side of each height, so a source line's current falls to zero at its top and a drain line's at its bottom. nmos_array can therefore draw a line in steps along the finger, each as wide as the current at its strap end needs, and it can keep Metal1 at one width under the steps. The power cells draw their HV arrays that way, in four steps over Metal1 of 0.21 um, at the LV array's pitch, so that the source lines (the middle node) and the drain lines (the output) face each other across more space (section Coupling of the middle node). The LV arrays keep lines of one width. Where a line steps, its cuts keep half a cut space from the step, so that they keep their spacing to the cuts of the next step, and the pitch also keeps the metal spacing between the corners of neighbouring steps on either side of a step.

### Gates

Poly gate straps run across both ends of the fingers, each with a row of contacts under Metal1, and a Metal1 bar on the left joins the two straps. Feeding every finger from both ends allows the wide unit fingers that the simulation budget needs (duiprimkit architecture, section 6).

### Source and drain straps

The source strap, the middle strap and the HV drain strap are each drawn in Metal2 to Metal5 of one outline and filled with Via2, Via3 and Via4. The source and drain straps carry the cell current out of the cell and are sized for half of it, so the stage must tap them at both ends, at their middle or along their length, and take the current from all four metals through a via stack. The middle strap carries no current out of the cell. It only passes the current of each LV drain line to the HV source lines beside it, so it is sized from the largest running sum of the line currents along it, which cascode_pair computes from the drawn line positions. Because both arrays share one pitch, their lines interleave and the middle strap carries at most the current of one finger.

### Guard ring

The ring is p+ Activ with a row of contacts and a closed Metal1 loop over it. A tie strap of the source strap's height, in Metal2 to Metal5, carries the source strap out to both sides of the ring, where a column of Via1 on each side lands on the ring's Metal1. This ties the LV source to the substrate. The VSS pin is on the tie strap's Metal2, so the stage takes the source current from the tie and the ring carries none of it.

A second tie runs between the two arrays. It is a strip of p+ Activ, 0.30 um tall, with a row of contacts under Metal1, and it crosses the whole cell under the middle strap and joins the ring on both sides. Without it the ring was the only tie, and the middle of the HV array of pa_cell_400 lay up to 20.8 um from it, over the 20 um that rule LU.b allows between N+Activ and a substrate tie (SG13G2 Layout Rules, section 7.2). The kit's DRC deck that signoff runs passed the cell, since it judges each N+Activ polygon as a whole, while Magic's IHP rules flagged the strip in 31 boxes. The strip fits in the space that the gate straps and the middle strap already leave, M1.e from the gate straps' Metal1, Gat.d from the LV gate poly and TGO.b from the HV array's thick oxide, so every cell keeps its outline. power_cell draws it in all three power cells and in the sweep's cascode pairs, so that the cells stay alike. It adds 3 fF from MID to VSS in pa_cell_400 and leaves MID to OUT as it was (section Couplings of the cells). With it, the farthest N+Activ of each power cell lies 12.77 um from a tie by hand from the drawn boxes, midway between the tie and the top of the ring, and Magic's DRC in its full style finds no error in pa_cell_400 of 75d03a2, in a run from a script outside the repository.

`make latchup-check` runs our own check of LU.b, duiprimkit/latchup_check.py, on every cell we draw. It grows every contacted p+ tie by a 20 um circle and fails wherever any portion of N+Activ lies outside. A tie counts only where the Metal1 over one of its contacts is on VSS, or on B for the sweep's lone arrays, which tie their rings to their bulk pin. We count no other tie, since a contacted tie whose Metal1 joins nothing passes LVS on the substrate net and yet ties nothing (Design review of the plan, Sixth review, case L3). Every cell we draw still passes with the rule, the 31 cells of `make latchup-check` on the drawing of 41fc23c and again on the stage with its clamps under the cells. The check stands in for the kit's deck here, and signoff/pending holds the row latchup_check:drc:LU.b while the deck reads the rule per polygon.

## Current density

### Design current

The generators size the finger lines, their cuts and the straps from CURRENT_DENSITY_MA_PER_UM in blocks/pa_stage/power_cells.py, the largest average supply current per um of LV width. No bench had measured it when the cells were drawn, so it was taken from the power rows of the specification (Design review of the plan, finding C1).

The rows bound the supply current only through the power-added efficiency at the 1 dB point of code 111. PAE is (Pout - Pin) / Pdc and must be at least 7.1 %, so Pdc is at most Pout / 0.071, and the input power only lowers it. The one feasible point known, from the probe in duiprimkit architecture, section 1, gave 11.6 dBm at the slow corner. That is 14.45 mW and allows at most 203.6 mW of supply power.

| Supply | Largest supply current of code 111 | Per um of LV width over 875 um |
|---|---|---|
| 1.62 V | 125.7 mA | 0.144 mA/um |
| 1.8 V | 113.1 mA | 0.129 mA/um |
| 1.98 V | 102.8 mA | 0.118 mA/um |

The least supply gives the largest current, so we take 0.15 mA/um, which holds a P1dB of up to 11.8 dBm at the least PAE and the least supply. The cells share it in proportion to their LV width, since all three have one bias. The reduced model of the sizing notes reached 0.1 mA/um at tt at the largest drive of its sweep, which is under the constant.

The power and ladder benches print idd_max_ma_per_um, the greatest supply current per um of enabled LV width over their codes. The power bench takes codes 111 and 001 each at its own 1 dB point, and the ladder takes its seven codes at the rated drive. The supply current counts the bias and the gate clamps as well as the cells. Two rows of our own configuration, current_density_power and current_density_ladder, hold both figures at or under the constant at every corner, and a unit test keeps their bound equal to the constant of the layout script. The first figure read code 111 alone, but code 001 at its own 1 dB point draws the most per um (Design review of the plan, finding V9). Both figures are in section Sizing study.

### Limits

The limits are the specification's, from the SG13G2 Process Specification, section 2.15 (Maximum Current Densities), for 11 years at 105 C. A Metal1 line wider than 0.36 um may carry 1 mA per um, and a line of Metal2 to Metal5 wider than 0.3 um 2 mA per um. A contact may carry 0.3 mA and a via of Via1 to Via4 0.4 mA.

Our temperature range reaches 125 C, so rules.DERATE_125C = 0.5 halves every limit. By Black's equation with an activation energy of 0.9 eV, the lifetime at 125 C is shorter by exp((0.9 eV / k_B) (1 / 378.15 K - 1 / 398.15 K)) = 4.0, and with a current exponent of n = 2 half the current restores it.

### Sharing between the metals of a line

The five metals of a finger line are in parallel, so each takes a share of the line current set by its sheet resistance. The shares are not known exactly, since each layer's sheet resistance varies on its own within the range of the SG13G2 Process Specification, section 2.13. We take each layer at its least sheet resistance and the others at their greatest, which gives the greatest share that layer can take. The function worst_shares in nmos_array.py does this, and a unit test compares it with the hand calculation below.

| Section of the line | Metals in parallel | Worst share of Metal1 | Worst share of each of Metal2 to Metal5 |
|---|---|---|---|
| Over the finger | Metal1 to Metal5 | 0.2325 | 0.2727 |
| Gap between the finger and the strap | Metal2 to Metal5 | none | 0.3199 |

Metal1 stops at the end of the finger, because the gate strap's Metal1 lies between it and the strap. Over the gap of about 0.86 um in the LV array, Metal2 to Metal5 carry the whole line current, which is why that section is listed apart. A line may carry the least, over both sections and all its metals, of the layer's derated limit divided by its worst share. For a 0.88 um line that is Metal1 over the finger, 0.5 x 1 mA/um x 0.88 um / 0.2325 = 1.892 mA. The gap allows 2.751 mA and is not the bound.

With Metal2 and Metal3 alone beside Metal1, Metal1's worst share would be 0.377, and the line would need 1.42 um. We draw Metal4 and Metal5 as well, which brings the line to 0.88 um and the finger pitch from 1.66 um to 1.12 um.

Metal1 is the weak layer, and a narrow Metal1 under wider upper metals takes a smaller share. The shares then follow each layer's width as well as its sheet resistance. Metal1 of 0.21 um under four upper metals of 0.6 um takes at most (0.21 / 0.085) / (0.21 / 0.085 + 4 x 0.6 / 0.103) = 0.0959 of the current, and at 0.18 mA for a line of up to 0.36 um it allows 1.8776 mA over the finger. In the gap the upper metals alone allow 0.5 x 2 mA/um x 0.6 um / 0.31987 = 1.8757 mA, which is the bound of that line. The unit tests compare both with these hand values, and a line current just past 1.8757 mA takes the next width of 0.61 um.

Where the upper metals step with Metal1 kept, Metal1's share changes, and the current that moves between Metal1 and the upper metals crosses the vias beside the step. nmos_array adds that current, taken at the middle of each sheet resistance, to the load of the vias on both sides of a step. A unit test holds a case where it binds, two fingers of 3 um in two steps, whose three Via2 of the lower step carry half the line current times 1.0647.

### Worst case

Every cell carries the same current per finger and draws the same lines, so the lines and their cuts are alike in all three. The current along the source and drain straps is largest in the 400 cell, which is therefore worked here. The line widths, strap heights and cut counts are those that `make cells` prints at s = 1 and k = 2.5 on the commit that adds this sentence.

The 400 cell carries 0.15 mA/um x 400 um = 60 mA, or 0.9375 mA per finger. A line between two fingers collects the current of both, 1.875 mA, and nmos_array draws the least width that carries it, 0.88 um in the LV array. The generator also refuses a line whose contacts or vias would carry less than their load at the derated limits. The cuts of a line, or of one step of it, share evenly what the finger feeds in along them, with the current that moves into or out of Metal1 at a step (section Sharing between the metals of a line). The end line of the LV array holds 18 contacts and 30 of each via, and the lines between two gates twice the contacts.

The HV line is 0.6 um at its strap end, where the gap to the strap binds it, and narrows in four steps of 3.9 um over Metal1 of 0.21 um. Each step is drawn at the least width for the current at its strap end, so its margin is that of the rounding to 0.01 um. The step of 0.21 um is the least line that holds a Via1 and is not bound by its current.

| Step of a source line, from the strap | Upper metals | Largest current | Derated limit | Margin |
|---|---|---|---|---|
| first, and the gap to the strap | 0.60 um | 1.875 mA | 1.876 mA | 1.0004 |
| second | 0.44 um | 1.405 mA | 1.425 mA | 1.014 |
| third | 0.27 um | 0.938 mA | 0.944 mA | 1.007 |
| fourth | 0.21 um | 0.470 mA | 0.774 mA | 1.65 |

A drain line has the same steps from its own strap at the top. The HV line carries its 1.875 mA over 46 contacts and 38 Via1 along its whole length and over 9 of each of Via2 to Via4 in each step, where the load of one step is at most 0.543 mA against 1.8 mA.

The source and drain straps each carry half of the cell current, 30 mA, along their length. They are backed by TopMetal1 (section Outer straps on TopMetal1), so a strap 2.61 um tall may carry 2.61 um x 11.5 mA/um = 30.0 mA, which meets it with no margin, and the tie strap to the ring has the same height and metals. Before cfab835 the straps were 7.5 um tall in four metals alone. For the strap vias the whole cell current is taken to cross one via layer, as if the stage tapped a single metal of the strap.

The table gives each element of the 400 cell at the design current. The margin is the derated limit over the current, and a margin below 1 is over the limit.

| Element | Count or size | Derated limit | Current | Margin |
|---|---|---|---|---|
| LV finger line, Metal1 over the finger | 0.88 um | 1.892 mA per line | 1.875 mA | 1.01 |
| LV finger line, Metal2 to Metal5 in the gap | 0.88 um | 2.751 mA per line | 1.875 mA | 1.47 |
| Source or drain strap with its TopMetal1, and the tie strap | 2.61 um | 30 mA | 30 mA | 1.00 |
| TopVia1 over the source strap | 176 | 0.7 mA each | 0.341 mA each | 2.05 |
| Middle strap | 1.0 um | 4 mA | 0.9375 mA | 4.3 |
| Contacts on the end line of the LV array | 18 | 0.15 mA each | 0.104 mA each | 1.44 |
| Each via layer on one LV line | 30 | 0.2 mA each | 0.0625 mA each | 3.2 |
| Contacts on one HV line | 46 | 0.15 mA each | 0.0408 mA each | 3.7 |
| Via1 on one HV line | 38 | 0.2 mA each | 0.0493 mA each | 4.1 |
| Each of Via2 to Via4 in one step of an HV line | 9 | 0.2 mA each | 0.0603 mA each | 3.3 |
| Each via layer of the source strap | 760 | 0.2 mA each | 0.079 mA each | 2.5 |

Every element is within its derated limit. The lines and the outer straps have the least margin, since they are drawn at the least size that carries the design current. The contacts set a ceiling for this finger whatever the metal, since 18 contacts at 0.15 mA carry 2.7 mA, or 0.216 mA per um of LV gate width.

The vias of the source strap are the one element that is not worst in the 400 cell. The source strap of the 175 cell holds 204 of each via for 0.15 mA/um x 175 um = 26.25 mA, or 0.129 mA each, with a margin of 1.55, and its 40 TopVia1 carry 0.656 mA each, with a margin of 1.07.

The arithmetic here is from the drawn geometry. Signoff runs no current-density check, and no bench has simulated these currents.

## Area

In the same run of .ci/run, `signoff run signoff/pa_stage.toml` passed drc, lvs and pex with rc on all three cells and gave the areas below. The bounding boxes are those that `make cells` printed. The substrate tie between the arrays left them as they were, and on 75d03a2 `make cells` printed the same boxes and `signoff run signoff/pa_stage.toml --only drc,lvs,pex` passed drc, lvs and pex on all three cells. The goals are the specification's stretch goals (duiprimkit architecture, section 3).

| Cell | Bounding box | Area | Stretch goal | Result |
|---|---|---|---|---|
| pa_cell_400 | 74.870 x 42.355 um | 3171.1 um2 | at most 2000 um2 | missed |
| pa_cell_300 | 56.950 x 38.615 um | 2199.1 um2 | at most 1500 um2 | missed |
| pa_cell_175 | 34.550 x 33.935 um | 1172.5 um2 | at most 875 um2 | missed |

All three cells miss their stretch area goals and stand in signoff/pending as unbuilt:row:area_cell_400, unbuilt:row:area_cell_300 and unbuilt:row:area_cell_175. At the first estimate of 0.05 mA/um the cells were 2320.4, 1610.6 and 863.6 um2. Three times the current makes the finger pitch 1.12 um instead of 0.72 um in the LV array and 0.83 um in the HV array, and the outer straps 7.5 um instead of 5.0 um tall. The outer straps were the next lever. Since cfab835 they are backed by TopMetal1, and the cells are 2438.9, 1803.9 and 1058.4 um2 (section Outer straps on TopMetal1), still over their goals.

## Coupling of the middle node

In a power cell the HV array's source lines are the middle node MID and its drain lines the output OUT, and they alternate at the finger pitch. Drawn at one width of 0.88 um in Metal1 to Metal5, they faced each other at 0.24 um along the whole finger, and a capacitance-only extraction coupled MID to OUT by 0.958 pF in pa_cell_400. With the three cells extracted into the stage's schematic, that one capacitance lifted an off cell's LV peak over the specification's 1.6 V and left the stage potentially unstable (Design review of the plan, findings V1 and V6).

The HV lines are now drawn in four steps that narrow away from their straps, over Metal1 of 0.21 um (section Finger lines). A source line and the drain line beside it narrow in opposite directions, so at every height one of the two is narrow. At the LV array's pitch of 1.12 um they face each other across 0.715 to 0.765 um in the upper metals and 0.91 um in Metal1. The LV array sets the cell's outline, so the HV array takes no more area at that pitch.

### Drawings compared

`python3 blocks/pa_stage/coupling.py --variants` draws pa_cell_400 with each drawing of the HV array and extracts it with capacitance only. The table is its output on 6391be2, with the first drawing and the one drawn now named in the first column. The cut counts are those of one HV line, and every drawing keeps its cuts within their derated limits, since nmos_array refuses any other.

| HV lines | HV pitch | MID to OUT | MID to VSS | Area | Contacts, Via1 and Via2 of a line | Middle strap |
|---|---|---|---|---|---|---|
| one width (the first drawing) | 1.12 um | 0.958 pF | 0.405 pF | 3171.1 um2 | 46, 76 and 76 | 1.00 um |
| 2 steps | 1.12 um | 0.486 pF | 0.405 pF | 3171.1 um2 | 46, 57 and 57 | 1.00 um |
| 4 steps | 1.12 um | 0.391 pF | 0.405 pF | 3171.1 um2 | 44, 54 and 54 | 1.00 um |
| Metal1 0.21 um, one width | 1.12 um | 0.413 pF | 0.405 pF | 3171.1 um2 | 46, 38 and 38 | 1.00 um |
| Metal1 0.21 um, 2 steps | 1.12 um | 0.324 pF | 0.405 pF | 3171.1 um2 | 46, 38 and 38 | 1.00 um |
| Metal1 0.21 um, 4 steps (drawn) | 1.12 um | 0.304 pF | 0.405 pF | 3171.1 um2 | 46, 38 and 36 | 1.00 um |
| Metal1 0.21 um, 8 steps | 1.12 um | 0.295 pF | 0.405 pF | 3171.1 um2 | 46, 38 and 39 | 1.00 um |
| Metal1 0.21 um, 4 steps, own pitch | 0.83 um | 0.476 pF | 0.408 pF | 3252.1 um2 | 46, 38 and 36 | 2.11 um |
| Metal1 0.21 um, 4 steps, pitch 1.3 um | 1.30 um | 0.255 pF | 0.408 pF | 3668.6 um2 | 46, 38 and 36 | 1.18 um |
| Metal1 0.21 um, 4 steps, pitch 1.4 um | 1.40 um | 0.235 pF | 0.410 pF | 3984.4 um2 | 46, 38 and 36 | 1.65 um |

Steps alone halve the coupling at two steps, and a narrow Metal1 alone takes it to 0.413 pF, because a narrow Metal1 takes a small share of the current and lets the upper metals shrink to 0.6 um. Together they give 0.304 pF at four steps, and eight steps gain only 3 % more for twice the jogs. At its own least pitch the HV array is narrower than the LV array, so the cell is no smaller, and the middle strap grows to 2.11 um, because the LV drain lines and the HV source lines no longer sit side by side. A quarter of the first coupling, 0.24 pF, needs a pitch of about 1.4 um and 26 % more area, in a cell that already misses its stretch area row. We draw four steps over Metal1 of 0.21 um at the LV array's pitch. MID to VSS, which comes from the LV array, is left as it was, so the divider that MID forms between OUT and VSS moves in our favour.

### Couplings of the cells

`make coupling` prints each cell's couplings. The table gives them on 75d03a2, with the substrate tie between the arrays, and MID to VSS as it was on 6391be2 without it.

| Cell | MID to OUT | MID to VSS | MID to VSS without the tie | IN to OUT | MID to OUT as first drawn |
|---|---|---|---|---|---|
| pa_cell_400 | 0.304 pF | 0.408 pF | 0.405 pF | none | 0.958 pF |
| pa_cell_300 | 0.228 pF | 0.307 pF | 0.306 pF | none | 0.718 pF |
| pa_cell_175 | 0.133 pF | 0.182 pF | 0.181 pF | none | 0.419 pF |

MID to OUT is 0.32 of the first drawing in all three cells, under the half of 0.48 pF that the plan asks of pa_cell_400, and test_drawn_cells_meet_half_of_the_first_coupling holds that in CI. Magic extracts no capacitor from IN to OUT, in this drawing or the first, because the middle strap lies between the LV gates and the HV drain lines. The script prints such a pair as none and fails on a garbled netlist, a missing port or a missing MID to OUT or MID to VSS.

The extraction was checked once against the facing metal. For each pair of neighbouring source and drain lines and each step, test_extraction_against_facing_metal adds the sidewall coupling of the kit's Magic extraction rules, c / (s + offset) per um of facing length on each metal at a space s, and leaves out the gaps to the straps and the fringes to other layers. It gives 0.282 pF for the drawn pa_cell_400 and 0.952 pF for the first drawing, against 0.304 and 0.958 pF extracted, and the test holds the extraction within a third of the estimate.

### The stage with its extracted cells

`python3 blocks/pa_stage/study.py bench --cells extracted` runs the stage's benches on the hybrid, the stage's schematic with the three power cells as `signoff extract signoff/pa_stage.toml` writes them with rc. The first cells are those of 2242703 and the drawn cells those of 6391be2. Both were run with ngspice's default solver and read by the benches' own post scripts. The stage's networks were those designed on the schematic. The networks, the rated drive and the stage's stability network were then designed again on the hybrid, and section Sizing study gives the rows with them.

| Stress point, 1.98 V | LV peak, first cells | LV peak, drawn cells | HV peak, first cells | HV peak, drawn cells |
|---|---|---|---|---|
| tt, -40 C | 1.550 V, code 101 | 1.295 V, code 100 | 2.065 V | 2.082 V |
| tt, 125 C | 1.597 V, code 110 | 1.315 V, code 011 | 2.102 V | 2.108 V |
| ss, -40 C | 1.551 V, code 101 | 1.353 V, code 011 | 2.077 V | 2.087 V |
| ss, 125 C | 1.599 V, code 110 | 1.365 V, code 101 | 2.115 V | 2.122 V |
| ff, -40 C | 1.559 V, code 101 | 1.236 V, code 100 | 2.053 V | 2.097 V |
| ff, 125 C | 1.602 V, code 110 | 1.296 V, code 011 | 2.088 V | 2.095 V |

Every LV peak is the |Vgd| of the LV device of an off cell. On the drawn cells the worst is 1.365 V, 0.235 V under the specification's 1.6 V, so the off cells need no lower cascode gate for now. The HV peaks move by at most 0.044 V and keep more than 0.87 V.

The stability post script of these runs voided each run on the hybrid, because the bare stage's output reflects more than it receives (Design review of the plan, finding V2). The study therefore also prints the least of each column that the deck wrote, over all eight codes, and the table gives those. The margin is 1 - |S22|^2 at the output port.

| Corner | Least mu with the networks, first cells | drawn cells | Least bare mu, first cells | drawn cells | Least output margin with the networks, first cells | drawn cells |
|---|---|---|---|---|---|---|
| tt | 0.821 | 1.008 | 0.813 | 0.931 | -0.166 | 0.041 |
| slow | 0.881 | 1.030 | 0.816 | 0.931 | -0.065 | 0.064 |
| fast | 0.800 | 0.995 | 0.816 | 0.933 | -0.213 | 0.023 |

Code 111 is the least in every case. With the first cells its least mu with the networks lay at 3.2 to 3.7 GHz, and the output reflected more than it received there. With the drawn cells the output port between the networks no longer does so at any corner, and the least mu with the networks moves to 6.3 to 7.1 GHz, where it is still under the binding row's 1.001 at the fast corner. The bare stage's least mu, 0.931 to 0.933, lies at 3.2 to 4.5 GHz. The stability network designed on the hybrid brings it over 1.001, since a lossless network cannot (Design review of the plan, finding V7, and section Stability network).

The power bench gives code 111 below, from the same runs. The schematic's column is the run of .ci/run on a clean clone of 6da0859 (section Sizing study).

| Corner | P1dB, schematic | P1dB, first cells | P1dB, drawn cells | PAE, drawn cells | Input P1dB, drawn cells |
|---|---|---|---|---|---|
| tt | 14.685 dBm | 13.608 dBm | 14.834 dBm | 30.66 % | 6.291 dBm |
| slow | 11.394 dBm | 11.105 dBm | 11.722 dBm | 19.64 % | 5.960 dBm |
| fast | 16.021 dBm | 14.145 dBm | 16.087 dBm | 34.13 % | 6.080 dBm |

With the drawn cells the stage gives back what the first cells cost, with the schematic's networks. Its input P1dB at tt is now 6.291 dBm, 0.19 dB above the rated drive of 6.1 dBm, so on the hybrid the stress bench reads below the drive that the plan names, and the power bench's post script would have failed its rated-drive check there. To bound what that moves, the stress bench was run at 7.29 dBm, 1 dB above the input P1dB, at ss and ff with 1.98 V and 125 C (`study.py bench --cells extracted --bench stress --set rated_dbm=7.29` with the cells of 6391be2). The LV peak was then 1.367 V for code 011 at ss and 1.313 V at ff, against 1.365 V and 1.296 V at 6.1 dBm, and the HV peak 2.148 V, so at those two points the off cells keep 0.23 V of margin at both ends of that window.

The same runs give a P1dB of code 001 of -0.763 dBm at the slow corner, 2.24 dB over its row, and at most 0.0618 mA per um of enabled LV width at the 1 dB point of code 111, at the fast corner.

## Primitive size sweep

The library is meant for other radio teams, so every primitive is signed off over its parameter range and not only at the stage's sizes. tests/cases/primitive_sizes.toml lists 24 cells. Eighteen are NMOS arrays of both kinds alone in a guard ring and cascode pairs in the power cell's ring. Between them they take the least finger width of 0.30 um and the greatest of 20 um, one finger and up to 24, the least gate length of each device and lengths of 1 and 2 um, no current and a current just under what the finger line accepts, and odd and even finger counts. Three of them have lines in steps, one count of the power cells' HV array with its four steps over Metal1 of 0.21 um, an LV array in three steps with Metal1 stepping along, and a pair whose HV array steps at the LV array's pitch. Three are cap_cmim banks, with the least unit of 1.14 x 1.145 um, the largest unit under the kit's 8 pF, 72.95 x 73 um, and a row of six narrow units. Three are rppd dividers in a guard ring, with one least body of 0.5 x 0.5 um, five bodies of 2 x 20 um with taps at 1/5 and 3/5, and three short bodies of 5 x 0.5 um with a tap at 1/3. blocks/primitives/sizes.py draws them with the same functions that draw the power cells and the passive test cells and writes each schematic from the cell's parameters. signoff/primitives.toml signs them off with drc, lvs, pex with rc and the rows of the next section in `make test`. The passive cells hold no MOS, where signoff warns that Magic's resistance extraction can fail, but all six passed pex with rc, and the divider's taps need the resistance of its Metal1.

When the least bank unit was added to the sweep, reading TM1.a against it showed that a top plate 0.06 um past the MIM on each side would be 1.26 um wide, under the 1.64 um that TM1.a requires. cmim_bank widens the top plate to TM1.a where the array is that small, before any layout of that size was drawn, and bank_least_unit is signed off with it.

`make draw SEED=N COUNT=M` draws M cells of random legal sizes from a fixed seed and prints each size with its DRC and LVS verdict. It is a score and gates nothing. Its first run, with seed 1, found two sizes whose Metal1 finger lines were shorter than the Metal1 area rule M1.d allows, since a 0.21 um line on a finger under about 0.47 um covers less than 0.09 um2. The same fault showed in five cells of the fixed sweep. nmos_array now lengthens such a line past the finger, both sizes were added to the fixed sweep, and seeds 1 and 3 then drew 12 of 12 cells clean. The draw now chooses among the five kinds, the banks and dividers included, so an old seed draws other cells than before. Seed 1 then drew 4 banks and 2 dividers among its 12 cells, seed 5 drew 1 bank and 3 dividers, and both drew 12 of 12 cells clean.

## Primitive rows

A user of the library needs to know what our drawing changes against the kit's own device. Each cell of the sweep is therefore simulated on its rc-extracted netlist beside bare kit devices of the same sizes in the same deck, at the three corners of the stage's specification, tt, slow and fast. blocks/primitives/benches.py writes the four decks into build/primitives/benches and writes signoff/primitives.toml from the sizes and the locked corners. `make primitives` fails if the committed configuration is not the one that it writes, and `make primitives-config` rewrites it.

| Bench | Cells | Bias | Figure |
|---|---|---|---|
| arrays | 12 NMOS arrays | gate and drain at the device's nominal supply, 1.2 V for sg13_lv_nmos and 3.3 V for sg13_hv_nmos (IHP Open Source PDK, section SG13G2 Process Node) | drain current over that of the bare device |
| pairs | 3 cascode pairs | IN at 0.5 V, the stage's common-source bias (duiprimkit architecture, section 1), CG and OUT at VDD | drain current over that of two bare devices in series |
| banks | 3 cap_cmim banks | 1 V of AC at 1 MHz on TOP, BOTTOM held at ground through its own source | capacitance between the plates over that of the bare units |
| dividers | 3 rppd dividers | TOP at VDD, BOTTOM and the bulk at ground | resistance over that of the bare bodies in series, and each tap's ratio of TOP less k/n |

The bank's current is read at BOTTOM, so the capacitance of either plate to the substrate is left out of the figure.

### Limits

We hold the drawn wiring to a change of at most 5 % in what a designer reads from the kit's own device, which is the drain current of an array or pair, the capacitance of a bank and the resistance of a divider. 5 % is half the spread of ±10 % that the kit's corners give the MIM capacitance and the rppd sheet resistance, so our wiring never moves a value by as much as the process does. Wiring can only lower a drain current, so the upper bound of an array or pair is the 1 % to which lvs compares device sizes. A tap must hold k/n to 0.001 of the top voltage, 1.8 mV at 1.8 V, because a ratio of equal bodies is what the divider is drawn to keep and no corner moves it.

A bank whose top plate is widened to TM1.a gets a stretch row, which is printed and gates nothing. Its plate is then sized by the rule and not by our drawing, and MIM.c keeps Metal5 under the whole of it, so no drawing of ours can bring its figure within 5 %. Only bank_least_unit is drawn so.

### Figures

The figures are from `signoff run signoff/primitives.toml` in the run of .ci/run on a clean clone of c118581, which passed every binding row. The same command in the working tree gave the same values.

| Row | tt | slow | fast |
|---|---|---|---|
| lv_least_finger_current | 0.9914 | 0.9941 | 0.9885 |
| hv_least_finger_current | 0.9974 | 0.9979 | 0.9969 |
| lv_widest_finger_current | 0.9862 | 0.9908 | 0.9814 |
| hv_widest_finger_current | 0.9807 | 0.9836 | 0.9783 |
| lv_many_fingers_current | 0.9829 | 0.9882 | 0.9772 |
| hv_many_fingers_current | 0.9937 | 0.9950 | 0.9924 |
| lv_long_gate_current | 0.9939 | 0.9960 | 0.9917 |
| hv_long_gate_current | 0.9965 | 0.9978 | 0.9946 |
| lv_large_current_current | 0.9707 | 0.9803 | 0.9606 |
| hv_large_current_current | 0.9923 | 0.9936 | 0.9912 |
| pair_least_current | 0.9992 | 0.9994 | 0.9988 |
| pair_large_current_current | 0.9973 | 0.9977 | 0.9966 |
| pair_long_gate_current | 0.9983 | 0.9989 | 0.9973 |
| lv_draw_seed1_04_current | 0.9822 | 0.9877 | 0.9763 |
| hv_draw_seed1_11_current | 0.9964 | 0.9975 | 0.9950 |
| bank_least_unit_capacitance, stretch | 1.1179 | 1.1080 | 1.1298 |
| bank_largest_unit_capacitance | 1.0013 | 1.0012 | 1.0014 |
| bank_narrow_row_capacitance | 1.0250 | 1.0228 | 1.0276 |
| divider_least_body_resistance | 1.0310 | 1.0337 | 1.0295 |
| divider_odd_string_resistance | 1.0004 | 1.0005 | 1.0003 |
| divider_odd_string_low | -5.3e-07 | -4.8e-07 | -5.8e-07 |
| divider_odd_string_high | -7.1e-07 | -6.4e-07 | -7.9e-07 |
| divider_wide_body_resistance | 1.0392 | 1.0415 | 1.0382 |
| divider_wide_body_tap | -2.8e-05 | -2.7e-05 | -2.9e-05 |

The closest binding row is lv_large_current_current at the fast corner, 0.9606 against 0.95. Its lines and straps are drawn for 17 mA, and the bench drives about 104 mA through them at 1.2 V and -40 C. The first run of these rows, `signoff run signoff/primitives.toml` in the working tree before c118581 with one column of contacts and of each via in every line, gave 0.9411 there, and the tap of divider_wide_body gave -0.00132 at the fast corner, because its end pins sat on their heads while a tap sits midway along a join. Both missed, and the lock admits no new open row, so the array's cut columns and the divider's end pins were drawn as the sections Finger lines and rppd divider describe. The stretch row of bank_least_unit misses by 13 %. Its 2.1 fF unit gets 0.25 fF from the fringe of its 1.64 um top plate over the Metal5 plate, which must enclose the MIM by 0.6 um.

### Checks of the figures

tests/test_primitive_benches.py checks each kind of figure against a hand calculation or a second simulation at tt. The numbers below are from the test's own functions, run once at tt in the working tree of c118581 outside CI, and the test repeats them in every run of .ci/run.

| Figure | Bench | Check | Agreement |
|---|---|---|---|
| lv_widest_finger, current fraction | 0.98624 | bare device with the source and drain wiring worked by hand, 0.467 and 0.480 ohm of cuts, line and strap at Magic's typical sheet and cut values, in ngspice | 0.98905, so the bench's loss is 1.26 times the hand loss, within the test's 0.75 to 1.35 |
| lv_widest_finger, current fraction | 0.98624 | bare device with the extracted wiring reduced by nodal analysis to 0.588 and 0.624 ohm, in ngspice | 0.98624, within the test's 1 % of the loss |
| bank_narrow_row, capacitance ratio | 1.0250 | six units of 15.14 fF by hand plus the 2.27 fF between the plates that pex lists | 1.0250, within the test's 10 % of the excess |
| divider_odd_string, taps | below 1e-6 | k/n of equal bodies | within the test's 1e-4 |

The hand model puts the whole finger line in series. Current spread evenly along the finger would see a third of it, which gives 0.99209. The extracted wiring reduces to more resistance than the hand model gives, 0.588 against 0.467 ohm at the source, and the hand model's parts have not been matched one by one with the extraction's.

## Comparison with the kit's PCells

Our transistors must be the kit's transistors, so duiprimkit/pcell_xor.py draws each size of blocks/primitives/pcell_xor.toml twice, once with nmos_array and once with the kit's nmos or nmosHV PCell, and XORs the two layer by layer. The report it writes, Our NMOS arrays against the kit's PCells (doc/pcell_xor.md), gives the XOR area of every layer at every size with the reason for each difference. At all 14 sizes, which take in the least finger of each device, a 5 um finger, the power cells' unit fingers at 1, 2, 3 and 4 fingers and a longer gate of each device, the channels agree exactly. `make test` recomputes the report and fails if a channel differs or a table has changed.

## Passive primitives

### cap_cmim bank

cmim_bank draws rows and columns of equal MIM units at the least MIM space of 0.6 um. Each unit carries its own array of Vmim cuts at the spacing of the kit's cmim PCell, and one TopMetal1 plate covers the whole array, so that no TopMetal1 edge faces a MIM inside the bank. One Metal5 plate encloses every unit and runs out 2 um on each side as a tab, where the level above lands a via stack clear of the top plate. The subcircuit repeats one cap_cmim per unit with the top plate first.

A unit narrower than 1.14 um, smaller than 1.3 um2 or above the 8 pF of the kit's cmim PCell is refused. The capacitance limit binds before the area limit of MIM.g, at about 73 um square. The hand value of a unit is the kit's area term of 1.5 fF/um2 times w l plus its perimeter term of 0.04 fF/um times 2 (w + l), at cap_typ.

### rppd divider

rppd_divider draws a string of equal, straight rppd bodies side by side at the least GatPoly space, joined head to head in Metal1, alternately at the top and at the bottom. Each body has the layers of the kit's rppd PCell, which are the GatPoly body and heads, the PolyRes marker, SalBlock over the body and pSD and EXTBlock over the whole string, with the head contacts 0.2 um from SalBlock as Rppd.c requires. A tap is given as a ratio of the top voltage, and its pin lies on the Metal1 of its node midway between the two heads. The Metal1 of each end node runs on past its head to a pin that lies as far out, half the gap between bodies, so that every segment from pin to pin holds one body and two half joins. A ratio that no whole number of the bodies makes is refused, with the nearest that is made. Since the bodies and the segments are equal, a tap at node k of n bodies sits at k / n whatever the sheet, head and Metal1 resistance. The corners move the divider's current but not its ratio, which only mismatch between the bodies moves. The bodies' substrate pin is drawn by the level above, which in the test cell is a p+ guard ring.

The hand value of a body is the sheet resistance times l / (w + 0.012 um) plus 35 ohm um / w for each of its two heads. The kit's rppd subcircuit adds 0.006 um to the width and its model card adds 0.006 um more. The sheet resistance is 260 ohm at res_typ, 234 ohm at res_bcs and 286 ohm at res_wcs.

No dummy bodies are drawn at the ends of the string. The end bodies see a different neighbourhood from the inner ones, which the extraction does not model and mismatch samples do not include, so the ratio error that this gives has not been measured.

### Test cells

blocks/pa_stage/passive_cells.py draws three test cells, and signoff/pa_stage.toml signs them off with drc, lvs and pex beside the power cells. They hold no MOS device, where Magic's resistance extraction can fail, so their wiring is extracted as capacitance only. The banks have no substrate tie, so the extracted netlist joins their plates' capacitance to the substrate at a node of its own, untied_substrate.

The bounding boxes are those that `make cells` printed, and the areas are those that signoff's lvs gave, in the run of .ci/run named under CI time.

| Cell | Contents | Hand value at typical | Bounding box | Area |
|---|---|---|---|---|
| cmim_bank_small | 2 units of 5 x 5 um | 76.6 fF | 15.800 x 6.200 um | 98.0 um2 |
| cmim_bank_large | 16 units of 20 x 20 um | 9.651 pF | 87.000 x 83.000 um | 7221.0 um2 |
| rppd_divider_taps | 8 bodies of 1 x 5 um, taps TAP1 at 2/8 and TAP2 at 5/8, in a guard ring | 10.84 kohm | 11.420 x 7.900 um | 90.2 um2 |

The large bank gives 1.34 fF per um2 of its own area. The cascode gate decoupling of about 30 pF that the review expects would take about 22400 um2 in such banks (Design review of the plan, minor findings).

The unit tests in tests/test_passives.py simulate each subcircuit in ngspice with the kit's models and compare it with the hand value. A bank of 2 x 3 units of 5 x 4 um gave 184.32 fF at 1 MHz against 184.32 fF by hand, and the divider of the test cell gave 10836.7 ohm against 10836.7 ohm by hand, with its taps at 0.2500 and 0.6250 of the top voltage. The tests allow 0.5 %, which a missing head or perimeter term would exceed.

## The stage

blocks/pa_stage/pa_stage.spice is the hand-written schematic of the whole stage. It holds the three power cells, their bias, the off-cell clamps, the cascode bias and its decoupling, and the stability network, drawn from kit devices as the library's primitives will draw them. It has the ten pins of duiprimkit architecture, section 1. TEMP_P, TEMP_N and PROC are left open until the monitor is drawn. It is the LVS reference of the drawn stage (section The stage layout), which signoff/pa_stage.toml gives the stage, so signoff holds the extracted layout to every row of the specification. Each long rppd is drawn as a string of equal bodies, and the schematic writes it body by body.

| Part | Devices | Value by hand at typical |
|---|---|---|
| DC block of each cell, RFIN to the cell's IN | cap_cmim of 36 x 36, 31 x 31 and 24 x 24 um | 1.95, 1.45 and 0.87 pF |
| Common-source bias of each cell | diode-connected sg13_lv_nmos of 5 / 0.13 um fed from the cell's enable through four rppd of 1 x 16 um, and two rppd of 1 x 9.5 um to IN | 16.7 kohm and 5.0 kohm |
| Off-cell clamp of each cell | sg13_lv_nmos from IN to VSS of nine eighths of the cell's LV width, 450, 337.5 and 200 um at l = 0.13 um in 36, 27 and 16 fingers of 12.5 um, with its gate on an inverted enable | |
| Inverted enable of each cell | sg13_hv_nmos of 40 / 0.45 um in two fingers under four rppd of 1 x 20 um, with six rppd of 1 x 20 um to VSS | 20.8 and 31.3 kohm |
| Cascode bias | sg13_hv_nmos of 30 / 0.45 um in two fingers under two rppd of 1 x 4 um from VDD, its gate on four rppd of 1 x 12 um from VDD over two rppd of 1 x 6 um and a diode-connected sg13_lv_nmos of 16 / 0.13 um | 2.20, 12.6 and 3.2 kohm |
| Cascode gate decoupling | 170 sg13_hv_nmos fingers of 20 / 2 um, one instance a finger, gate on CG | 31.1 pF at 1 MHz, 0.31 - j2.13 ohm at 2.4 GHz |
| Stability network | rppd 6 x 2.25 um from RFIN to VSS, rppd 3 x 6 um in series with cap_cmim of 18 x 18 um from RFIN to RFOUT, and rppd 8 x 1.75 um in series with cap_cmim of 18 x 18 um from RFOUT to VSS | 109 ohm, 541 ohm and 0.49 pF, 65.5 ohm and 0.49 pF |

The rppd values are the hand values of section rppd divider and the cap_cmim values those of section cap_cmim bank.

### Switching and bias

Each cell is switched by its common-source bias, and all three cascode gates stay biased, which is the second way of duiprimkit architecture, section 1. An enable at VDD feeds the cell's LV replica through its rppd, so the replica sets the cell's gate near 0.55 V at a current density that follows the process, and the feed resistor of about 5 kohm passes the bias to the gate behind the cell's DC block. An enable at VSS takes the replica's current and the bias away.

The code is changed with the RF drive off, and the drive returns once the new code's bias has settled. A cell switched on while the stage is driven takes its LV device over the card's 1.6 V for a fraction of a cycle, because its gate swings with the input before its bias arrives while its middle node is still pumped high.

The enable alone does not keep an off cell off. The first power runs of code 001 showed the gain rising by 4 dB from 8 dBm of input on, to 16 dBm of output at tt, because the RF input reaches each off cell's gate through its DC block and turns the cell on over the top of each cycle. Each cell therefore has a clamp, an LV device of three quarters of the cell's width from its gate to VSS, which an inverted enable turns on when the cell is off. The inverter is an HV device under an rppd load with a second rppd to VSS, so its output is 0.6 of VDD and the LV clamp's gate stays well within the card's 1.6 V. tests/test_stage.py holds an off cell's gate under 0.1 of the RF input at 2.4 GHz, and it reads 0.066 of it at tt on 09e6d67. With the clamps in, code 001 compresses at 4.9 dBm of output at tt.

The clamps were first half the cell's width with their gates at 0.75 of VDD. Once the stress bench probed them, an off clamp's |Vgd| was the LV peak, 1.525 V at ss, 1.98 V and 125 C, because its gate sat at 1.485 V while the RF input pulled its drain below VSS. At 0.6 of VDD the clamp of half width let the off gate follow 0.104 of the RF input, over the test's 0.1, so the clamps were widened to three quarters. Once the stage was drawn they moved under the cells and grew to nine eighths of the cell's width, to hold the off gates on the extracted stage at every stress point (section Gate clamps under the cells).

The inverter's device was first 10 / 0.45 um, and its low output sat at 28 mV. At ff and 125 C the clamp of an on cell then leaks from that cell's gate, 4.7 uA in the 400 cell at its quiescent bias, where it leaks about a thousand times less at -40 C. Under drive the weakly held clamp gate followed about 0.31 of the cell's gate swing through the clamp's gate-drain capacitance, so the clamp's current peaked at the top of every cycle and its mean grew to 23 uA. That current pulled the cell's gate bias down through the 4.9 kohm feed with a time constant of about 31 cycles, from 0.447 V to 0.334 V for code 100 at ff, 1.98 V and 125 C. The kit's PSP cards carry no thermal network, so the drift is not self-heating. With the inverter's device at 40 / 0.45 um the low output is 7 mV and the clamp's gate swings by 0.046 V where it swung by 0.134 V. The table gives the output power of code 100 at that point after 12 and 120 cycles of the ladder deck, on the schematic of af8f1fc with the variant written in, from scripts outside the repository.

| Variant | After 12 cycles | After 120 cycles |
|---|---|---|
| inverter device of 10 / 0.45 um, as first drawn | 6.869 dBm | 4.436 dBm |
| the same with the clamp's gate held at -0.3 V by an ideal source | 8.206 dBm | 8.251 dBm |
| cap_cmim of 30 x 30 um on each inverter output | 7.539 dBm | 7.470 dBm |
| inverter device of 40 / 0.45 um in two fingers | 7.743 dBm | 7.702 dBm |

The wider device costs about 40 um2 of HV gate over the three inverters and lowered no figure at the three corners on the same schematic. Widening the clamps from half to three quarters of the cell's width had cost 0.672 dB of P1dB at ff, 1.62 V and 125 C, in `python3 blocks/pa_stage/study.py crossings` on 6da0859 against the same study on a26feac. This leakage is the likely cause, since the drift grows with the clamp's width, but the narrower clamps were not run again to show it.

Past the rated drive the bias of an on cell still moves, for two reasons that power sweeps of code 001 showed on the hybrid of 30b8f60 with the gate, the replica and the clamp's gate of the 175 cell written out, at the slow corner and at ff, 1.62 V and 125 C. The scripts and the variants of the schematic were outside the repository.

- The feed passes part of the RF at the gate back to the replica, and the diode-connected replica rectifies it. At the slow corner its mean fell from 0.533 V to 0.480 V at 13 dBm of input, and it took the gate with it, so code 001 compressed early. Each replica now has a cap_cmim of 10 x 10 um to VSS, which holds it within 4 mV of its quiescent value up to 13 dBm there. A capacitor of 20 x 20 um raised P1dB of code 001 by at most 0.042 dB more.
- Once the gate swings below VSS, the on cell's clamp conducts with its drain as the source. Like a diode behind a coupling capacitor, it pushes the gate's mean up, from 0.44 V at the reference step to 1.18 V at 19 dBm of input at ff, 1.62 V and 125 C. Any switch from a DC-blocked gate to VSS does this, and it starts well above the rated drive, so we keep it. With the clamp's gate held at -0.6 V by an ideal source and steps of 24 cycles, P1dB of code 001 there was -0.10 dBm, against 1.49 dBm as drawn, so this movement raises the compression point of code 001 at the hot, fast corner.

Both movements reach the gate through the 4.9 kohm feed, over tens of cycles, so the power sweep holds its steps long enough for them (section Power sweep).

The cascode bias is an rppd load from VDD into an HV device, whose gate sits on an rppd divider from VDD with a diode-connected LV device as its lower leg. The diode moves the gate with the threshold, so that the device starts to take current at about the same supply at every corner. Its output is drawn from NMOS devices and rppd only and is never set per corner (Design review of the plan, finding S1). The table gives it over the supply, from `python3 blocks/pa_stage/study.py cascode`.

| Point | 1.62 V | 1.68 V | 1.74 V | 1.80 V | 1.86 V | 1.92 V | 1.98 V |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 1.536 | 1.574 | 1.610 | 1.643 | 1.672 | 1.698 | 1.721 |
| ss, 125 C | 1.548 | 1.592 | 1.635 | 1.674 | 1.712 | 1.747 | 1.780 |
| ff, -40 C | 1.489 | 1.518 | 1.543 | 1.565 | 1.582 | 1.595 | 1.605 |
| ss, -40 C | 1.576 | 1.620 | 1.661 | 1.698 | 1.732 | 1.761 | 1.787 |
| ff, 125 C | 1.481 | 1.517 | 1.551 | 1.583 | 1.613 | 1.640 | 1.665 |

The output stays below VDD everywhere, by 0.07 V at ss, 125 C and 1.62 V and by 0.38 V at ff, -40 C and 1.98 V. It does not fall as VDD rises, as finding S1 asked. It rises by 0.32 V per volt at the fast corner and by 0.64 V per volt at the slow corner, and that is enough here, because every stress row holds at 1.98 V with 0.29 V of margin.

### Decoupling

The cascode gates need an RF ground. The first runs decoupled them with one sg13_hv_nmos of 1000 um and 100 fingers, and the cascode gate swung from 1.27 V to 2.11 V at 3 dBm of input. The kit's HV model card gives each instance a gate resistance of 35 ohm (rgo of sg13g2_hv_nmos_psp) that does not fall with the finger count. In ngspice at 2.4 GHz and tt, with 1.64 V on the gate, one device of 3400 um and 340 fingers measured 35.0 - j2.19 ohm, 34 instances of 10 fingers 1.06 - j2.19 ohm and 340 single fingers 0.13 - j2.13 ohm. One HV array of pa_cell_400, 1000 um in 64 fingers, measured 35.9 - j31.8 ohm at its gate as one instance and 1.44 - j28.5 ohm as 64. An extracted layout has one device a finger, so one instance of many fingers overstates the gate resistance of a drawn array by the finger count. The decoupling was therefore written as 34 instances, and the cell schematics write their HV arrays as one instance a count of 4 fingers. The LV card's gate resistance is zero. With both changes the cascode gate stayed within 1.566 to 1.681 V at the same drive.

An extraction writes every finger as its own device, and the device count sets the cost of a transient on the extracted stage (section Wall time). The 340 fingers of 10 um would have been 340 devices, so the decoupling is now drawn as 170 fingers of 20 um, the widest finger that nmos_array draws, and written one instance a finger, as an extraction will write it. Alone at tt with 1.64 V on the gate it measures 31.1 pF at 1 MHz and 0.31 - j2.13 ohm at 2.4 GHz, in an AC run of a deck outside the repository that held the 170 instances and nothing else, where the 34 instances of ten fingers measured 1.06 - j2.19 ohm. The off-cell clamps went from fingers of 6.25 um to fingers of 18.75 um, from 105 fingers to 35, which leaves an off cell's gate at 0.066 of the RF input against 0.071 before, from the deck of tests/test_stage.py on 09e6d67 and on 5c9b20a. The stress deck was run at the six stress points with three stage netlists, today's first, then the same split one device a finger as an extraction gives it, and then the new drawing, from a script outside the repository that swapped the stage netlist under the same deck. The table gives the cascode gate's range over the last four cycles of code 111 and the stress peaks over all codes.

| Point | Cascode gate, 34 instances | 340 fingers | 170 fingers | LV peak, 340 fingers | 170 fingers | HV peak, 340 fingers | 170 fingers |
|---|---|---|---|---|---|---|---|
| tt, 1.98 V, -40 C | 1.596 to 1.753 V | 1.612 to 1.735 V | 1.611 to 1.735 V | 1.2137 V | 1.2133 V | 2.3235 V | 2.3206 V |
| tt, 1.98 V, 125 C | 1.636 to 1.770 V | 1.648 to 1.759 V | 1.648 to 1.759 V | 1.2396 V | 1.2391 V | 2.1450 V | 2.1468 V |
| ss, 1.98 V, -40 C | 1.677 to 1.836 V | 1.692 to 1.819 V | 1.692 to 1.819 V | 1.2750 V | 1.2742 V | 2.3245 V | 2.3215 V |
| ss, 1.98 V, 125 C | 1.687 to 1.820 V | 1.698 to 1.810 V | 1.698 to 1.811 V | 1.2986 V | 1.2977 V | 2.1600 V | 2.1613 V |
| ff, 1.98 V, -40 C | 1.505 to 1.656 V | 1.519 to 1.637 V | 1.519 to 1.638 V | 1.2041 V | 1.2032 V | 2.3231 V | 2.3198 V |
| ff, 1.98 V, 125 C | 1.575 to 1.707 V | 1.588 to 1.695 V | 1.588 to 1.694 V | 1.2122 V | 1.2106 V | 2.1303 V | 2.1332 V |

The 170 wider fingers swing the cascode gate as the 340 narrow ones would once extracted, within 1 mV, and less than the 34 instances of the schematic before them. Half the decoupling, 85 fingers, let the gate swing from 1.500 to 1.699 V at tt, 1.8 V and 27 C, against 1.561 to 1.672 V with 170, so the capacitance was kept.

The 170 fingers are 6800 um2 of gate, which the stretch row area_stage will have to carry. MOS capacitance is 4.5 fF/um2 at 1 MHz against 1.5 fF/um2 for cap_cmim, so a cap_cmim bank of the same value would take about 20000 um2.

### Stability network

The stage carries its own stability network, since the bench's networks only match it and a lossless network cannot make a potentially unstable stage stable (Design review of the plan, finding V7). A shunt rppd of 109 ohm at RFIN sets the input's resistance and damps it. A series RC from RFOUT to RFIN, 541 ohm with 0.49 pF, adds resistive feedback above about 0.6 GHz, where the capacitor's reactance falls below the resistor's. A series RC from RFOUT to VSS, 65.5 ohm with 0.49 pF, damps the output above the band.

The first schematic, with only a small RC from RFOUT to RFIN, had an input of 0.53 - j51 ohm at 2.4 GHz for code 111 at tt, which no network of Q = 10 inductors can match without losing most of the drive in the inductors, so the shunt rppd was added. The feedback capacitor was first 15 x 15 um, which left the schematic's least bare mu at 1.0001 at 1 GHz, and from 18 x 18 um on a larger capacitor no longer moved it, in runs of the bench at 15 to 28 um from a script that is not committed.

On the hybrid, with only those two branches, the bare stage's output reflected more than it received between about 3 and 5 GHz, 1 - |S22|^2 = -0.10 for code 111, and the least bare mu was 0.928 to 0.931 at the three corners. The power cells' middle node couples to the output through 0.30 pF in the 400 cell (section Couplings of the cells), and the HV device's current follows the middle node. We read that as an output conductance that is negative and grows with frequency, and the schematic with only the cells' couplings added had shown the same failure (Design review of the plan, finding V1). We added each candidate below to the stage of af8f1fc and ran the bare stage between ideal bias tees at 40 points a decade on the hybrid with the cells of af8f1fc, from scripts outside the repository. For the last column the matching networks were designed for each candidate with blocks/pa_stage/networks.py and the power bench run with them. The resistances are the hand values of section rppd divider.

| Added to the stage | Least bare mu, 1 to 10 GHz, at tt | at fast | P1dB of code 111 at slow |
|---|---|---|---|
| nothing | 0.928 | 0.929 | 11.857 dBm |
| an ideal ground on CG in place of its decoupling's impedance | 0.908 | not run | not run |
| rppd 20 x 1 um, 16.5 ohm, between CG and its decoupling | 1.012 | 1.018 | 8.067 dBm |
| rppd 4 x 0.3 um, 37 ohm, with cap_cmim 36 x 36 um from each middle node to VSS, scaled by the cell's width | 0.979 | not run | not run |
| the input shunt rppd at 12 um width in place of 4 um | 0.930 | 0.930 | not run |
| rppd 3 x 0.75 um, 88 ohm, with cap_cmim 21.5 x 21.5 um from RFOUT to VSS | 1.024 | 1.017 | 11.235 dBm |
| rppd 4 x 0.75 um, 66 ohm, with cap_cmim 18 x 18 um from RFOUT to VSS | 1.027 | 1.017 | 11.508 dBm |
| rppd 6.67 x 0.75 um, 40 ohm, with cap_cmim 18 x 18 um from RFOUT to VSS | 1.023 | 1.013 | 11.643 dBm |

A resistor in the cascode gate damps the stage, but the cascode gate then follows the drive, and P1dB at the slow corner falls by 3.8 dB. The damping at the middle nodes does not reach 1 even at a resistor shorter than the kit allows, and the input shunt does nothing above 1 GHz, since the negative conductance lies at the output. The RC from RFOUT to VSS takes the bare stage over 1 at a cost of 0.2 to 0.6 dB of P1dB at the slow corner. At 66 ohm with 0.49 pF its conductance at 2.4 GHz is 2.9 mS by hand, 6 % of the 20 ohm load line's. We took that pair, whose least bare mu over the three corners and the seven crossings was 1.0171, where rppd 6 x 0.75 um, 44 ohm, gave 1.0140 in the same runs.

The rppd bodies were then sized for their RF current. The process specification rates rppd at 1.2 mA per um of width. At 7.5 dBm of drive with code 111 at 1.98 V, the RMS currents on the hybrid were 7.2 mA in the damping resistor at 4 um, 2.9 mA in the feedback resistor at 1 um and 5.4 mA in the shunt resistor at 4 um at the fast corner, from a script outside the repository that put a zero-volt source in series with each in the stage of af8f1fc with the 66 ohm damping of the table. Each was widened at the same resistance, to 8, 3 and 6 um, which kept all three under 1 mA/um at those currents. The stress bench now checks the current at every stress point (section Stress), and the row rppd_current of our own configuration holds its greatest RMS current per um of drawn width, over the three bodies and all eight codes, at the 1.2 mA/um of SG13G2 Process Specification, section 2.8 (Rppd). On both netlists the feedback resistor now lies above 1 mA/um at the rated drive of 7.55 dBm at the fast corner, and the greatest figure lies 0.119 mA/um under the rating (section Stress). The widths keep the rating on both netlists and were not changed.

The table compares the stage with its network and without any of its five elements, on the hybrid, from `python3 blocks/pa_stage/study.py network --cells extracted` on 71a71b4, for code 111. The input impedance is taken at RFIN with the choke and the bench's output network in place. The bare maximum gain is that of the stage between ideal bias tees, the maximum available gain (MAG) where the stage is unconditionally stable and the maximum stable gain (MSG) where it is not. S21 is taken through the bench networks, which were designed for the stage with its network.

| Corner | Network | Input impedance at 2.4 GHz | Bare maximum gain | S21 with the bench networks | mu_min | mu_bare_min |
|---|---|---|---|---|---|---|
| tt | with | 23.19 - j30.77 ohm | 13.76 dB, MAG | 8.63 dB | 1.0548 | 1.0275 |
| tt | without | 3.70 - j47.04 ohm | 23.96 dB, MSG | 13.86 dB | 0.7455 | 0.4533 |
| slow | with | 23.26 - j33.34 ohm | 11.83 dB, MAG | 5.73 dB | 1.0548 | 1.0365 |
| slow | without | 5.46 - j47.45 ohm | 21.46 dB, MSG | 10.42 dB | 0.8946 | 0.5542 |
| fast | with | 23.19 - j28.18 ohm | 14.72 dB, MAG | 10.19 dB | 1.0523 | 1.0187 |
| fast | without | 2.62 - j47.45 ohm | 25.64 dB, MSG | 15.95 dB | 0.6324 | 0.3884 |

At the fast corner the network raises the stage's own input resistance at 2.4 GHz from 2.62 ohm to 23.19 ohm. It costs 10.9 dB of maximum gain and 5.8 dB of S21 through the bench networks, and the power rows keep their margins with it. Without the network the bare stage's mu falls to 0.39 on the hybrid, and the stage between the bench networks falls to 0.63, so the loss of the bench's inductors no longer carries the binding row as it did on the schematic (Design review of the plan, findings R4 and V7).

## The stage layout

blocks/pa_stage/stage.py draws the whole stage into build/gds/pa_stage.gds, and `make cells` runs it after the power cells. It follows the floorplan of duiprimkit architecture, section 6, and draws every part from the library's primitives: nmos_array in its own guard ring for every MOS device, rppd_divider for every rppd and cmim_bank for every cap_cmim. The hand-written schematic stays the LVS reference and is never written from the layout. doc/pa_stage.png is a picture of the layout that `make picture` draws with KLayout.

| Part | Place | Wiring |
|---|---|---|
| Power cells 400, 300 and 175 | side by side, rings on one line, each with a channel of 3 um on its left | gate and cascode gate bars covered in Metal2 and led into the channel, then down and up on Metal4 |
| RF input | below the clamps on Metal2 and Metal3, 4 um wide | the bus reaches each DC block's bottom plate through a Metal5 neck and the stability network's rppd at the right |
| DC blocks | over the decoupling, under each cell at its channel | top plate, the gate, led left over the plate's whole side to a stack from the channel's Metal4 line |
| Output | TopMetal1 over each drain strap, joined on TopMetal2 sized for the cells' current (section Buses between the cells) | RFOUT comes down on TopMetal2 at the right onto the feedback capacitor |
| VSS | TopMetal1 over each source strap, a TopMetal1 bus along the cells' bottom and TopMetal2 over it, sized as the output | Metal4 risers at both sides from the bias groups' Metal3 rail, and Metal1 droppers under the input bus from the decoupling's ring onto the clamps' rings |
| Off-cell gate clamps | right under each cell, turned so that the source strap faces the cell's tie (section Gate clamps under the cells) | drain strap into the channel onto the gate line, source strap on TopMetal1 onto the cell's VSS tie, gate led right past the DC block, down on TopMetal1 over the decoupling and on Metal4 through a lane in the bias group to its off track |
| Bias groups, one a cell, and the cascode bias | in a row under the decoupling | pins led straight down to Metal3 tracks, a track a net, and a TopMetal1 pad of the gate track up to the DC block's plate |
| Cascode gate decoupling | one block under the input bus, 17 arrays of ten 20 / 2 um fingers in two rows in one ring, a substrate tie between the rows (section The compact stage) | lines and straps stop at Metal3, gates rise to a Metal4 bar along each row, taps up to a TopMetal2 collector over the tie, and TopMetal2 risers at both ends to the cascode gate's bus above the cells |
| Stability network | capacitors over the decoupling's right end, rppd under the monitor's room | the output comes down on TopMetal2 beside the 175 cell and turns right over the rppd onto the feedback capacitor |
| Monitor | a room of 50 um by the tallest cell's height right of the cells | its three pins stand there on Metal2 until issue 30 draws it |

Each pin is labelled on metal in the top cell: RFIN on Metal3, RFOUT and VSS on TopMetal1 over the 300 cell's straps, VDD and the three enables on their Metal3 tracks, and the monitor's pins on Metal2 in its room. The gates gate400, gate300 and gate175 are labelled on the Metal2 over each cell's LV gate bar, so that the extraction names the node there, where the benches read the gate. Without the labels the extraction gave the name to another node of the net, the DC block's plate on 41fc23c and one clamp drain once the clamps moved. The schematic was changed in three places to say what is drawn. Each rppd longer than 20 um is a string of equal bodies, since a bias group is no taller than its clamp, which adds one head pair a body, 1 to 1.4 % of each string's resistance. The cascode clamp has two fingers of 15 um, since nmos_array draws no finger over 20 um. The DC blocks and the feedback capacitor carry the node of the drawn top plate first, as LVS reads a MIM, which swaps the plates of the written XCB and XCF (the kit's model differs only by 55 mohm on its first pin).

On cfab835 `signoff run signoff/pa_stage.toml` passed drc, lvs and pex with rc on the stage and its three cells, simulated every bench on the extracted stage and caught all four faults, and both `make ring-check` and `make latchup-check` pass on the stage. A narrower 300 cell, as the finger fault draws it, leaves a gap before the next channel, so that its DC block keeps clear of the next cell's gate line, and tests/test_stage_layout.py draws that stage too.

### Outer straps on TopMetal1

The supply and output currents leave each cell on TopMetal1 over its source and drain straps, with TopVia1 over their whole length. power_cell draws the TopMetal1 and the cuts, and nmos_array sizes a strap so backed for its Metal2 to Metal5 and the TopMetal1 over it together, at 0.5 x (4 x 2 + 15) mA/um, or 11.5 mA per um of height at 125 C (SG13G2 Process Specification, section 2.15). Every milliamp of the array is taken to pass a TopVia1 at 0.5 x 1.4 mA, and a strap too short for that many cuts is drawn taller. The design current stays 0.15 mA/um, over the greatest that the benches print on the extracted stage, 0.097 mA/um (section Figures on the extracted stage).

| Cell | Outer straps before | Outer straps now | TopVia1, source and drain, for the cuts needed | Area before | Area now |
|---|---|---|---|---|---|
| pa_cell_400 | 7.50 um | 2.61 um, by the current along it | 176 and 172 for 86 | 3171.1 um2 | 2438.9 um2 |
| pa_cell_300 | 5.63 um | 2.16 um, by its TopVia1 | 134 and 128 for 65 | 2199.1 um2 | 1803.9 um2 |
| pa_cell_175 | 3.29 um | 1.64 um, TopMetal1's least width | 40 and 38 for 38 | 1172.5 um2 | 1058.4 um2 |

The three cells gain 1241.5 um2. The heights and areas are those that `make cells` printed on cfab835, and the TopVia1 counts those of power_cell's geometry on the same commit, read in a Python session outside the repository. A strap shorter than TopVia2 needs has its TopMetal1 widened over the ring in the stage, where TopMetal2 joins the cells.

### Buses between the cells

The RFOUT and VSS labels stand over the 300 cell's drain and source straps, and the benches' output and ground nodes stand there. The middle cell splits the stage's current most evenly between the two sides of a label. Each cell's design current, 0.15 mA per um of LV width, enters its bus evenly along the cell's strap, so a cut across a bus carries the design current of the strap lengths beyond it, on the side away from the label, and at the label the greater of its two sides. blocks/pa_stage/buses.py works the current out, and stage.py draws each bus's TopMetal2 in pieces between the cells' ring edges, each as tall as its greatest current needs beside the TopMetal1 under it, with 0.1 um to spare. A cut holds 0.5 x (15 mA/um of TopMetal1 + 16 mA/um of TopMetal2), the ratings of the SG13G2 Process Specification, section 2.15, at 105 C with the factor for 125 C that the cells' straps take. Before this change the RFOUT bus crossed the channel between the 400 and 300 cells on 3.58 um of TopMetal2 alone, 60 mA at the design current, 16.8 mA/um (Design review of the plan, Sixth review, case L2).

| Net | Piece | Greatest current | TopMetal1 at the tightest cut | TopMetal2 | Rating there |
|---|---|---|---|---|---|
| RFOUT | over the 400 cell and the channel to the 300 cell | 60.00 mA | none in the channel | 7.60 um | 60.80 mA |
| RFOUT | over the 300 cell, holding the label | 82.50 mA | 2.16 um | 8.40 um | 83.40 mA |
| RFOUT | channel to the 175 cell and over it | 26.25 mA | none in the channel | 3.58 um | 28.64 mA |
| VSS | over the 400 cell | 60.00 mA | 2.61 um | 5.20 um | 61.17 mA |
| VSS | channel between the 400 and 300 cells | 60.00 mA | 1.64 um | 6.10 um | 61.10 mA |
| VSS | over the 300 cell, holding the label | 82.52 mA | 2.16 um | 8.40 um | 83.40 mA |
| VSS | channel to the 175 cell and over it | 26.25 mA | 1.64 um | 2.87 um | 35.26 mA |

The figures are those of buses.bus_cuts on the stage that `make cells` drew from the working tree of this change, read in a Python session outside the repository. The TopMetal2 of RFOUT reaches down over the HV arrays and that of VSS up over the LV arrays, where no other net uses TopMetal2. tests/test_buses.py measures every cut of both buses in the drawn stage, 0.05 um apart, against its current, from the metal joined to the net's label. Its cases hold a bus just too narrow, the label between two sides of unequal current in both orders, and TopMetal1 that counts only when joined to the net. The RF currents of the clamps and of the stability network are not counted, since they are carried only at the carrier and the rating is for average current.

### Gate clamps under the cells

On 41fc23c the clamps stood in the bias groups below the DC blocks, and an off cell's gate current reached them through Metal3 tracks of 0.5 um and returned to VSS through the groups' rail. An AC run of the extracted stage of 41fc23c at tt, the deck of tests/test_stage.py on build/extracted/pa_stage.spice from a script outside the repository, put the 400 cell's plate at 0.266 of RFIN with every cell off, and the cells' gates at 0.266, 0.230 and 0.184, where the schematic gives 0.066 (Design review of the plan, Sixth review, case L4). Each clamp now sits right under its cell. Its drain strap runs into the channel onto the gate line just below the cell, so that the gate line from the DC block carries the RF current to the clamp and the gate itself hangs off the clamp's end. Its source strap faces the cell's tie and joins it on TopMetal1, so the current returns on the stage's VSS bus. The clamp's gate runs right on Metal2 past the DC block and down on Metal4 through a lane that its bias group keeps free, to the group's off track.

Moved at three quarters of the cell's width, the clamps held the gates at 0.094, 0.088 and 0.087 of RFIN at tt with every cell off, and at 0.110, 0.104 and 0.103 at ss, 1.98 V and 125 C with worst-case passives, over the 0.1 of the row off_gate_ratio. The clamps are therefore nine eighths of the cell's width, 450, 337.5 and 200 um in fingers of 12.5 um, and the same runs give 0.071, 0.064 and 0.062 at tt and 0.083, 0.076 and 0.073 at ss, 1.98 V and 125 C. These figures are from AC runs at 2.4 GHz on the extraction of `signoff extract signoff/pa_stage.toml pa_stage` on the working tree of the review repairs, at the gate labels, from scripts outside the repository. The wider clamps load an on cell's gate, which took 0.578 of RFIN for code 011 at tt against 0.615 with the clamps of three quarters. The stress bench reads the off gates at the rated drive (section Stress). The clamps' 79 fingers bring the extraction that signoff simulates to 541 MOS devices and 10531 resistors, where 41fc23c had 497 and 9090.

### The compact stage

The plan's section 6 puts the decoupling in one block under the DC blocks and the stability network's capacitors. The decoupling is now 17 arrays of ten fingers of 20 / 2 um, nine in the upper row and eight in the lower, side by side 25.8 um apart in one ring under the input bus. A substrate tie runs between the rows, so that no N+ Activ lies more than 20 um from a tie, and its Metal1 joins the ring at both ends on VSS. The arrays' lines and straps stop at Metal3 (the nmos_array option top_metal, which refuses any current), so that the capacitors' Metal5 and TopMetal1 lie over them. Each array's gate leaves left on Metal2 into the gap before it and rises to a Metal4 bar along its row. Metal4 taps join the two bars and rise to a TopMetal2 collector over the tie, where no capacitor, clamp lane or bias line lies over them, and TopMetal2 risers at both ends of the block join the collector to the cascode gate's bus above the cells. That bus is TopMetal1 with TopMetal2 over its upper part, 5 um from the output's TopMetal2, as TM2.bR asks. The cascode bias feeds the right riser. The clamps' gate lines cross the decoupling on TopMetal1. The bias groups stand under the decoupling as before. The stability network's rppd stand above the input bus under the monitor's room, and its capacitors over the decoupling's right end.

On the commit of this change `signoff run signoff/pa_stage.toml` passed drc, lvs, pex, all 15 rows and faults 4 of 4 (spec in 2236 s, faults in 847 s, on eight cores shared with the loss split below), and `make ring-check` and `make latchup-check` pass on the stage. The latch-up check counts 15 ties on VSS for 34 N+ Activ polygons.

#### Resistors of the extraction

The table counts the wire resistors of `signoff extract signoff/pa_stage.toml pa_stage` by net and by part, before the change (99964c5) and after. A resistor joins the part whose device terminal lies nearest to it in its net's resistor graph, counted by a script outside the repository, so the buses count with the cells that they join. Resistors between nodes of two differently named nets, 322 before and 342 after, are left out. The three cells extracted alone hold 1469 resistors on VSS, 884 on the output and 1873 on the middle nodes.

| Net | Cells | Clamps | Decoupling | DC blocks | Bias groups | Stability network | Total before | Total after |
|---|---|---|---|---|---|---|---|---|
| VSS | 3430 / 2931 | 1391 / 1425 | 1157 / 561 | 0 / 0 | 1010 / 314 | 15 / 14 | 7003 | 5245 |
| RFOUT | 799 / 741 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 3 / 1 | 802 | 742 |
| mid400, mid300, mid175 | 1815 / 1838 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 1815 | 1838 |
| gate400, gate300, gate175 | 89 / 135 | 352 / 318 | 0 / 0 | 6 / 5 | 3 / 3 | 0 / 0 | 450 | 461 |
| RFIN | 0 / 0 | 0 / 0 | 0 / 0 | 18 / 43 | 0 / 0 | 1 / 1 | 19 | 44 |
| cg | 21 / 52 | 0 / 0 | 27 / 56 | 0 / 0 | 1 / 7 | 0 / 0 | 49 | 115 |
| other nets | 0 / 0 | 3 / 3 | 0 / 0 | 0 / 0 | 66 / 67 | 2 / 2 | 71 | 72 |

Each cell gives the count before and after. VSS still holds most of the pieces, twice the cells' own on the cells' side and 1425 at the clamps, whose 79 fingers cost 364 VSS resistors in the 400 clamp extracted alone.

#### Trials

Each lever was drawn, extracted with `signoff extract signoff/pa_stage.toml pa_stage` and timed over ten cycles of code 111 at tt in one ngspice thread, with the power bench's sources, networks and load, from a deck outside the repository. This machine's speed wandered by a third between runs, so the trials ran in pairs side by side.

| Trial | Resistors | Ten cycles, first pair | Ten cycles, second pair |
|---|---|---|---|
| 99964c5, 17 rings above the cells | 10531 | 54.0 s | 72.0 s |
| one block, lines at Metal3 | 8839 | 38.1 s | 38.9 s |
| one block, lines at Metal3, against lines at Metal2 | 8839 against 8859 | 54.6 s against 54.6 s | 50.9 s against 41.5 s |

The block with lines at Metal3 cost about 0.6 of the old stage's time, more than its resistor count alone suggests. Lines at Metal2 gave no measurable gain and would leave Metal3 unused, so the block keeps Metal3.

#### Where the layout loses power

blocks/pa_stage/wiring_split.py takes an extracted stage and gives back the same netlist with the wire resistors of the named nets removed and each such net joined into one node, as the schematic has it. `python3 blocks/pa_stage/study.py bench --bench power --points slow --netlist NETLIST` ran the power bench at the slow corner on each variant. The RFOUT and VSS labels stand at the middle of the 300 cell's drain strap and source tie. The bench's ground node is that one point of the tie, where every return of the bench meets, and its output node is that point of the drain strap, where the choke and the series capacitor join. No pad, bond or path to the board's ground is drawn.

| Wiring joined into one node | Resistors removed, before / after | P1dB of code 111 before | after | PAE before | after | P1dB of code 001 after |
|---|---|---|---|---|---|---|
| none, as extracted | 0 / 0 | 10.879 dBm | 10.850 dBm | 11.64 % | 11.55 % | -1.592 dBm |
| RFOUT | 821 / 770 | 10.934 dBm | 10.912 dBm | 11.80 % | 11.74 % | -1.529 dBm |
| VSS | 7048 / 5285 | 11.152 dBm | 11.273 dBm | 12.10 % | 12.11 % | -1.299 dBm |
| RFIN and the three gates | 501 / 543 | 10.822 dBm | 10.797 dBm | 12.29 % | 12.23 % | -1.725 dBm |
| the three middle nodes | 1917 / 1937 | 10.960 dBm | 10.931 dBm | 11.80 % | 11.70 % | -1.472 dBm |
| all of these | 10287 / 8535 | 11.226 dBm | 11.373 dBm | 13.09 % | 13.25 % | -1.193 dBm |

The parts add up to the whole within 0.01 dB and 0.02 points before the change. The VSS wiring costs the most output power, 0.42 dB after the change against 0.27 dB before, and the input and gate lines cost gain and 0.7 points of PAE while they raise the drive at compression. The old decoupling's rails met the cells' rings from above, and the new block meets only the clamps' rings below, which we take to explain the VSS wiring's larger share. This change did not mend it. A second VSS path along the cells' top is the next lever, and the labels stay where they are, since the stage has no pad yet.

#### Figures after the change

The rows of `signoff run signoff/pa_stage.toml` on the commit of this change, beside those of the review repairs.

| Row | tt | slow | fast | tt before | slow before | fast before |
|---|---|---|---|---|---|---|
| p1db_111 | 14.339 dBm | 10.850 dBm | 15.424 dBm | 14.383 dBm | 10.879 dBm | 15.497 dBm |
| p1db_001 | 3.463 dBm | -1.592 dBm | 4.834 dBm | 3.335 dBm | -1.730 dBm | 4.736 dBm |
| pae_p1db_111 | 23.74 % | 11.55 % | 27.52 % | 23.84 % | 11.64 % | 27.69 % |
| pout_monotonic | 1.674 dB | 1.767 dB | 1.538 dB | 1.635 dB | 1.771 dB | 1.507 dB |
| stability | 1.0548 | 1.0548 | 1.0548 | 1.0548 | 1.0548 | 1.0548 |
| stability_bare | 1.0513 | 1.0640 | 1.0431 | 1.0502 | 1.0636 | 1.0394 |
| lv_stress | 1.329 V | 1.368 V | 1.307 V | 1.329 V | 1.369 V | 1.306 V |
| hv_stress | 2.164 V | 2.147 V | 2.187 V | 2.181 V | 2.165 V | 2.203 V |
| rppd_current | 1.043 mA/um | 1.052 mA/um | 1.124 mA/um | 1.037 mA/um | 0.991 mA/um | 1.116 mA/um |
| off_gate_ratio | 0.0743 | 0.0831 | 0.0676 | 0.0744 | 0.0832 | 0.0676 |
| current_density_power | 0.0848 mA/um | 0.0510 mA/um | 0.0965 mA/um | 0.0836 mA/um | 0.0503 mA/um | 0.0956 mA/um |
| current_density_ladder | 0.0569 mA/um | 0.0410 mA/um | 0.0662 mA/um | 0.0572 mA/um | 0.0411 mA/um | 0.0669 mA/um |

The five mismatch samples at tt gave 14.363, 14.297, 14.032, 14.416 and 14.273 dBm, and rated_drive_margin was 0.573 dB. The buses and the clamps were not changed, so their currents and the off-gate ratios stand as in sections Buses between the cells and Gate clamps under the cells.

The cascode gate's range over the last four cycles of code 111 in that run's stress bench, read from its stress_111.txt by a script outside the repository, is wider than the range of section Decoupling for 170 fingers at every stress point, by 4 to 16 mV.

| Point | Cascode gate after the change | Swing | Swing of section Decoupling, 170 fingers |
|---|---|---|---|
| tt, 1.98 V, -40 C | 1.575 to 1.716 V | 0.140 V | 0.124 V |
| tt, 1.98 V, 125 C | 1.623 to 1.743 V | 0.120 V | 0.111 V |
| ss, 1.98 V, -40 C | 1.666 to 1.809 V | 0.143 V | 0.127 V |
| ss, 1.98 V, 125 C | 1.679 to 1.796 V | 0.117 V | 0.113 V |
| ff, 1.98 V, -40 C | 1.473 to 1.608 V | 0.135 V | 0.119 V |
| ff, 1.98 V, 125 C | 1.554 to 1.673 V | 0.118 V | 0.106 V |

That table was made on the schematic at an earlier drive, and the stage before this change was not read the same way, so we cannot yet say how much of the wider swing the block's longer path to the cells adds. It stays an open item.

### Area of the stage

The cells (5301 um2), the decoupling's gate area (6800 um2) and the monitor's room (1625 um2) come to 13727 um2 before clamps, bias strings, rings and lines, so the stretch row area_stage of 15000 um2 cannot be met while the stage keeps 31 pF of MOS decoupling (Design review of the plan, Sixth review, case L5). The first attempt on the row is the compact stage above. It moves the decoupling alone: one block under the DC blocks and the stability network's capacitors in place of 17 rings above the cells and a row of DC blocks. The stage's bounding box, as `make cells` printed it on the commit of this change, is 248.190 x 152.735 um, 37907.3 um2, against 55935.6 um2 on 99964c5 and 50959.3 um2 on cfab835, and stands in signoff/pending as unbuilt:row:area_stage. A second attempt would put the bias groups beside the decoupling and the stability network's rppd into the clamps' row, which moves neither the cells nor the decoupling. A third would take MIM capacitance over the MOS decoupling in parallel with it, so that fewer fingers give the same 31 pF. The monitor's room is kept free in every attempt.

## Benches of the stage

The five benches are plain ngspice decks in benches/, each with a post script. They share the inductor model, the networks and the stage's supplies line for line, which tests/test_benches.py checks. The stability bench has its two ports in place of the source and load resistors of the others. Every bench inductor is L in series with X / 30 and shunted by 901 X / 60, where X is its reactance at 2.4 GHz, which gives Q = 10 at 2.4 GHz and a DC resistance of a third of its loss there (Design review of the plan, finding R3). The unit tests compare that model in ngspice with its hand values.

| Bench | Deck | Runs | Figures |
|---|---|---|---|
| power | benches/power.sp | codes 111 and 001, each a reference step of 16 cycles and 12 steps of 1 dB, of 8 cycles for code 111 and 16 for code 001 | p1db_111_dbm, pin_p1db_111_dbm, gain_111_db, pae_p1db_111_pct and idd_max_111_ma_per_um, the same for 001, idd_max_ma_per_um and rated_drive_margin_db |
| power_mc | benches/power_mc.sp | code 111 alone, for the five mismatch samples | p1db_111_dbm |
| stress | benches/stress.sp | all eight codes for 12 cycles at the rated drive | lv_peak_v, hv_peak_v, rppd_current_ma_per_um, and each code's peaks and rppd current |
| ladder | benches/ladder.sp | the seven codes for 12 cycles at the rated drive | step_min_db, idd_max_ma_per_um, and pout_CODE_dbm, pdc_CODE_mw and idd_CODE_ma_per_um of each code |
| stability | benches/stability.sp | sp analysis of all eight codes from 1 Hz to 10 GHz, with the bench networks and bare | mu_min, mu_bare_min, mu_bare_min_low, and mu_min_CODE, mu_min_above_1ghz_CODE, mu_bare_min_CODE and mu_bare_min_low_CODE of each code |

### Figures on the extracted stage

signoff simulates every bench on the stage as it extracts the layout with rc, 497 MOS devices, 59 rppd, 8 cap_cmim, 9059 resistors and 1202 capacitors. The table gives each row's worst figure on the schematic and on the hybrid, both with the networks of the hybrid and the drive of 7.72 dBm, and on the extracted stage twice. The first extracted run, `signoff run signoff/pa_stage.toml` on the layout of cfab835, kept the hybrid's networks with the drive of 8.30 dBm. The second ran on the same layout with the networks designed again on the extracted stage and the shorter sweeps of section Power sweep, in `signoff run signoff/pa_stage.toml` on the commit that adds this table. Every row holds in both.

| Row | Schematic, d73500b | Hybrid, fc961da and d73500b | Extracted, hybrid's networks | Extracted, own networks | Where, own networks |
|---|---|---|---|---|---|
| p1db_111 | 11.519 dBm | 11.879 dBm | 10.930 dBm | 10.895 dBm | slow |
| p1db_111_mismatch | 14.950 dBm | 15.210 dBm | 14.264 dBm | 14.245 dBm | tt, sample 4 |
| p1db_001 | -0.964 dBm | -0.868 dBm | -0.901 dBm | -0.941 dBm | slow |
| pae_p1db_111 | 17.66 % | 16.95 % | 13.06 % | 12.88 % | slow |
| pout_monotonic | 1.199 dB | 1.277 dB | 1.616 dB | 1.505 dB | fast |
| stability | 1.0548 | 1.0521 | 1.0548 | 1.0548 | every corner |
| stability_bare and its binding row | 1.0902 | 1.0186 | 1.0255 | 1.0256 | fast |
| lv_stress | 1.309 V | 1.387 V | 1.443 V | 1.458 V | ss, 1.98 V, -40 C |
| hv_stress | 2.519 V | 2.324 V | 2.178 V | 2.200 V | ff, 1.98 V, -40 C |
| rppd_current | 1.0914 mA/um | 1.0466 mA/um | 1.0601 mA/um | 1.0506 mA/um | ff, 1.98 V, 125 C |
| rated_drive_margin | 0.854 dB | 0.144 dB | 0.612 dB | 0.583 dB | tt |
| current_density_power | 0.1187 mA/um | 0.1169 mA/um | 0.0971 mA/um | 0.0969 mA/um | fast |
| current_density_ladder | 0.0796 mA/um | 0.0759 mA/um | 0.0653 mA/um | 0.0669 mA/um | fast |

The review repairs moved the clamps under the cells, widened them to nine eighths of each cell's width, sized the buses and raised the rated drive to 8.85 dBm, with the networks of the second run. The table gives each row at each corner on that layout, from `signoff run signoff/pa_stage.toml` on the working tree of the review repairs. Its power runs at the slow and fast corners passed signoff's 30 minutes there, so their code 111 is that run's and their code 001 was run again from the same decks outside signoff, by a script outside the repository, and read with benches/power_post.py. The stress rows and rppd_current are the greater of the two temperatures at 1.98 V.

| Row | tt | slow | fast |
|---|---|---|---|
| p1db_111 | 14.383 dBm | 10.879 dBm | 15.497 dBm |
| p1db_001 | 3.335 dBm | -1.730 dBm | 4.736 dBm |
| pae_p1db_111 | 23.84 % | 11.64 % | 27.69 % |
| pout_monotonic | 1.635 dB | 1.771 dB | 1.507 dB |
| stability | 1.0548 | 1.0548 | 1.0548 |
| stability_bare | 1.0502 | 1.0636 | 1.0394 |
| lv_stress | 1.329 V | 1.369 V | 1.306 V |
| hv_stress | 2.181 V | 2.165 V | 2.203 V |
| rppd_current | 1.037 mA/um | 0.991 mA/um | 1.116 mA/um |
| off_gate_ratio | 0.0744 | 0.0832 | 0.0676 |
| current_density_power | 0.0836 mA/um | 0.0503 mA/um | 0.0956 mA/um |
| current_density_ladder | 0.0572 mA/um | 0.0411 mA/um | 0.0669 mA/um |

The five mismatch samples at tt gave 14.447, 14.422, 14.319, 14.358 and 14.307 dBm, and rated_drive_margin was 0.521 dB at tt. Against the second run, code 111 lost 0.016 dB of P1dB and 1.24 points of PAE at the slow corner, and code 001 lost 0.79 dB of P1dB there, which leaves it 1.27 dB above the specification's -3 dBm. We have not split these losses between the clamps, the buses and the labels. On the second run the per-corner figures were these.

| Row | tt | slow | fast |
|---|---|---|---|
| p1db_111 | 14.350 dBm | 10.895 dBm | 15.432 dBm |
| p1db_001 | 3.879 dBm | -0.941 dBm | 5.089 dBm |
| pae_p1db_111 | 24.60 % | 12.88 % | 28.07 % |
| pout_monotonic | 1.634 dB | 1.811 dB | 1.505 dB |
| stability | 1.0548 | 1.0548 | 1.0548 |
| stability_bare | 1.0561 | 1.0697 | 1.0256 |
| lv_stress | 1.388 V | 1.458 V | 1.349 V |
| hv_stress | 2.177 V | 2.160 V | 2.200 V |
| rppd_current | 0.980 mA/um | 0.984 mA/um | 1.051 mA/um |
| current_density_power | 0.0858 mA/um | 0.0520 mA/um | 0.0969 mA/um |
| current_density_ladder | 0.0574 mA/um | 0.0414 mA/um | 0.0669 mA/um |

The five mismatch samples at tt gave 14.378, 14.263, 14.385, 14.245 and 14.268 dBm, and rated_drive_margin is judged at tt alone. The layout costs code 111 about 1 dB of P1dB and 4 points of PAE at the slow corner against the hybrid, and the worst LV peak is 0.071 V higher. We have not split that loss between the wiring of the output, of the source and of the input. The stability row reads 1.0548 at every corner, as it did on the schematic.

### Solver and time step

The stage's configuration selects KLU in its [spice] section, which signoff writes on the .option line of every run, and blocks/pa_stage/study.py gives its own runs the same options. On the stage with its extracted cells KLU took 2.275 s a cycle where Sparse 1.3, ngspice's default here, took 3.605 s (section Wall time). The kit's ngspice start-up file warns that KLU does not work correctly for every simulation, so every bench was run at tt on the schematic with both solvers, with `signoff sim signoff/pa_stage.toml BENCH --corner tt --schematic` and a copy of the configuration without its [spice] section, on 05691c1.

| Row | KLU | Sparse 1.3 |
|---|---|---|
| p1db_111 | 14.74346 dBm | 14.74346 dBm |
| p1db_111_mismatch, least of five samples | 14.60949 dBm | 14.60949 dBm |
| p1db_001 | 4.86662 dBm | 4.86662 dBm |
| pae_p1db_111 | 30.64669 % | 30.64669 % |
| pout_monotonic | 1.415911 dB | 1.415911 dB |
| lv_stress, greater of the two tt points | 1.239699 V | 1.239699 V |
| hv_stress, greater of the two tt points | 2.342341 V | 2.342341 V |
| stability | 1.054827 | 1.054827 |
| stability_bare | 1.064199 | 1.064164 |
| rated_drive_margin | 0.4245778 dB | 0.4245778 dB |
| current_density_power | 0.08660609 mA/um | 0.08660609 mA/um |
| current_density_ladder | 0.05760026 mA/um | 0.05760026 mA/um |

Every figure of the transient benches, 85 of them with each code's and the ends of the mismatch spread, agrees to every digit that signoff prints. The sp analysis of the stability bench differs in the fourth decimal of mu at most, by 0.0005 in mu_bare_min_110, 1.0817 against 1.0822.

The transient benches took a step of 2 ps. `python3 blocks/pa_stage/study.py bench --cells extracted --set timestep=4p` ran the power, stress and ladder benches on the hybrid at 2 ps and at 4 ps at the slow and fast corners, and the stress bench at its four points in ss and ff. The runs were made on 0d8efa4, with the power sweep of 14 steps and the stress bench of 12 cycles read over its last four.

| Figure | slow, 2 ps | slow, 4 ps | fast, 2 ps | fast, 4 ps |
|---|---|---|---|---|
| P1dB of code 111 | 11.782 dBm | 11.760 dBm | 16.191 dBm | 16.189 dBm |
| PAE of code 111 | 19.76 % | 19.71 % | 34.49 % | 34.49 % |
| P1dB of code 001 | -0.760 dBm | -0.754 dBm | 6.617 dBm | 6.617 dBm |
| Least ladder step | 1.9737 dB | 1.9714 dB | 1.3723 dB | 1.3718 dB |
| Greatest change of a code's output power in the ladder | | 0.0028 dB | | 0.0064 dB |
| LV peak at 1.98 V, -40 C | 1.3461 V | 1.3461 V | 1.2355 V | 1.2355 V |
| LV peak at 1.98 V, 125 C | 1.3604 V | 1.3604 V | 1.2917 V | 1.2917 V |
| HV peak at 1.98 V, -40 C | 2.0957 V | 2.0961 V | 2.1194 V | 2.1198 V |
| HV peak at 1.98 V, 125 C | 2.1236 V | 2.1236 V | 2.0977 V | 2.0977 V |

P1dB moves by at most 0.021 dB, PAE by 0.05 points and the ladder's steps by 0.007 dB, within the 0.05 dB and 0.2 points that we allowed, and no peak of any code moves by more than 0.38 mV, within 5 mV. The transient benches therefore take 4 ps, which cut the cost a cycle from 1.717 s to 0.912 s.

### Networks

blocks/pa_stage/networks.py designs both networks once, for code 111 at tt, from AC runs of the extracted stage, since the specification asks for matching after extraction (Design review of the plan, finding V3). Before the stage was laid out it ran on the hybrid. It sets the choke to cancel the stage's output susceptance, a series capacitor and a shunt inductor at the 50 ohm port to present a 20 ohm load line, and a shunt inductor at the input port with a series inductor to RFIN to match the stage's input. Each network ends at its port in a shunt inductor, so both ports see a resistive DC path (Design review of the plan, finding R1). The networks only match, and the stage's own network keeps it stable (section Stability network). The two halves depend on each other through the stage, and four rounds settle them to the digits below. The benches hold these values for every code and corner.

| Element | Value, on the extracted stage | On the hybrid of 71a71b4 | On the schematic of 6da0859 |
|---|---|---|---|
| Input shunt inductor at the port | 2.39 nH | 3.15 nH | 3.53 nH |
| Input series inductor to RFIN | 0.18 nH | 0.21 nH | 0.35 nH |
| Drain choke from VDD | 2.37 nH | 2.48 nH | 4.54 nH |
| Output series capacitor | 3.00 pF | 3.00 pF | 3.00 pF |
| Output shunt inductor at the port | 2.66 nH | 2.66 nH | 2.66 nH |

In the last round on 71a71b4 the stage's output admittance was 7.273 + j26.737 mS and its input impedance 23.19 - j30.77 ohm, where the schematic had given 8.656 + j14.604 mS and 26.11 - j32.79 ohm. The extracted cells and the output's damping add capacitance at the output, so the choke fell to about half. The output network depends only on the load line and did not change.

On the layout of cfab835, `python3 blocks/pa_stage/networks.py --cells extracted` and `--cells stage` ran one after the other. The RF input bus, the DC blocks' necks and the gate lines in the channels take the input resistance down by a third, and the output lines add about 1.8 mS of conductance, so both networks were designed again on the extracted stage.

| Last round | Hybrid | Extracted stage |
|---|---|---|
| Output admittance | 7.159 + j26.629 mS | 8.940 + j27.933 mS |
| Input impedance | 23.20 - j30.82 ohm | 15.87 - j28.76 ohm |

With the clamps under the cells, `python3 blocks/pa_stage/networks.py --cells stage` on the working tree of this change gives an input impedance of 14.32 - j27.53 ohm and an output admittance of 8.199 + j27.606 mS, and from them an input shunt of 2.23 nH, an input series inductor of 0.15 nH and a choke of 2.40 nH, with the output's capacitor and shunt as they are. The benches keep the networks above. The wider clamps lower the gain at the gate more than the networks move it, and every row holds with them (section Figures on the extracted stage), so we leave the networks to be designed again once the compact stage changes the layout.

### Power sweep

The available input power starts with one reference step well below compression and then rises in 1 dB steps. Code 111 starts at -9 dBm and goes from 4 dBm to 11 dBm, and code 001 starts at -4 dBm and goes from 11 dBm to 19 dBm, since its gain is about 18 dB lower. On the extracted stage of cfab835 the input compression of code 111 lay at 7.10 to 7.69 dBm and that of code 001 at 14.11 to 15.38 dBm over the three corners, so each sweep starts about 3 dB below the least and ends at least 3.3 dB above the greatest. The sweeps rose from 0 dBm and from 8 dBm until the whole stage was laid out, and the 1 dB steps below 4 dBm and 11 dBm were dropped to bring CI within the specification's hour on two cores (section CI time). Where the reference step lies further below the first 1 dB step than the steps lie apart, the post script fails a run whose gain is already 1 dB down at that first step, since the crossing would be read off a line across the jump. The reference step is held 16 cycles, each step of code 111 8 cycles and each step of code 001 16 cycles, which makes 80 cycles for code 111 and 160 for code 001. The post script takes the fundamental of the load voltage and the mean supply power over the last two cycles of each step. P1dB is interpolated where the gain has fallen 1 dB below that of the first step, and a sweep that ends before that fails. The supply power counts VDD and the three enables.

The post script also compares each step's gain over its last two cycles with its gain over the two before. It fails the run where the reference step moves by more than 0.01 dB, or where a later step up to the first one past the 1 dB point moves by more than 0.02 dB. The reference gain sets the target of every step, so it has the tighter bound. Steps past the 1 dB point carry no figure and may still move.

The sweep first rose in 3 dB steps to -1 dBm for code 111 and to 11 dBm for code 001, 14 steps and 112 cycles a code. The steps between the reference and the 1 dB steps carry no figure, so they were dropped. `python3 blocks/pa_stage/study.py sweep` runs that first staircase beside the deck's sweep, and the table gives both on 05691c1, when every step was held 8 cycles. The study now holds the first staircase's steps as long as the deck's, so the two differ in their levels alone.

| Point | P1dB of code 111, first staircase | deck | PAE, first staircase | deck | P1dB of code 001, first staircase | deck |
|---|---|---|---|---|---|---|
| tt | 14.746 dBm | 14.743 dBm | 30.66 % | 30.65 % | 4.874 dBm | 4.867 dBm |
| slow | 11.435 dBm | 11.432 dBm | 20.55 % | 20.54 % | -0.647 dBm | -0.716 dBm |
| fast | 16.089 dBm | 16.087 dBm | 33.71 % | 33.71 % | 6.907 dBm | 6.907 dBm |
| ff, 1.62 V, 125 C | 10.259 dBm | 10.294 dBm | 17.71 % | 17.79 % | 0.547 dBm | 0.235 dBm |
| ss, 1.62 V, 125 C, bcs passives | 10.954 dBm | 10.951 dBm | 18.87 % | 18.87 % | -1.463 dBm | -1.315 dBm |

P1dB of code 111 moves by at most 0.035 dB and its PAE by at most 0.08 points at these points and at the other five crossings of section Crossings. Code 001 moves by at most 0.069 dB at the three corners. At the two crossings of the table the first staircase compressed code 001 between 8 and 11 dBm of input, across one of its 3 dB steps, which the 1 dB steps now resolve.

We also tried steps of 4 cycles after a reference step of 8, which is 56 cycles a code. On the schematic of 5c9b20a at 2 ps it met the comparison at the slow and fast corners, within 0.069 dB and 0.19 points, but read P1dB of code 111 0.52 dB higher at ff, 1.62 V and 125 C and 0.38 dB higher at ff, 1.98 V and 125 C. The gate bias drifted with the drive there until the inverter was widened, so a shorter hold read it less settled, and we kept 8 cycles. A reference step of 4 cycles, tried in a scratch deck outside the study, read the small-signal gain 0.06 to 0.07 dB low.

`python3 blocks/pa_stage/study.py hold` runs the deck with every hold tripled, code 001's own included, at tt, slow, fast and ff, 1.62 V and 125 C, and fails where a P1dB moves by more than 0.2 dB between the two. On 05691c1 the two holds did not agree at the hot, fast crossings, where P1dB of code 111 fell by 1.46 dB with the longer hold at ff, 1.62 V and 125 C, to 8.834 dBm, under the specification's 10 dBm, and by 1.09 dB at ff, 1.98 V and 125 C. An on cell's clamp was leaking its gate bias away under drive there (section Switching and bias). With the wider inverter and every step held 8 cycles, on the schematic of 71a71b4, P1dB of code 111 moved by at most 0.068 dB between the two holds. Code 001 moved by 0.158 dB at the slow corner, where the longer hold read it lower, and by 0.270 dB at ff, 1.62 V and 125 C, where it read it higher.

That was the on cell's bias moving under drive more slowly than the steps (section Switching and bias). Near its 1 dB point at ff, 1.62 V and 125 C the gain of code 001 falls by only about 0.4 dB per dB of drive, so a step whose gain lags its settled value by 0.09 dB moves the interpolated input point by about 0.2 dB. The reference step of 8 cycles also still moved by 0.023 to 0.028 dB over its last two cycles against the two before. The interpolation is not the cause, since it acts alike on both holds. The table gives P1dB of code 001 on the hybrid of 30b8f60 with three sweeps, as drawn and with the replica's capacitor written into a copy of the schematic, from a script outside the repository. The first sweep holds every step 8 cycles, the second the reference and the steps 16 cycles, and the third the reference 24 cycles and the steps 48.

| Stage | Point | 8 cycles | 16 cycles | 48 cycles |
|---|---|---|---|---|
| as drawn on 30b8f60 | slow | -1.304 dBm | -1.415 dBm | -1.504 dBm |
| as drawn on 30b8f60 | ff, 1.62 V, 125 C | 1.351 dBm | 1.463 dBm | 1.518 dBm |
| with the replica's capacitor | slow | -0.893 dBm | -0.868 dBm | -0.825 dBm |
| with the replica's capacitor | ff, 1.62 V, 125 C | 1.475 dBm | 1.570 dBm | 1.619 dBm |

With the capacitor, steps of 16 cycles read P1dB of code 001 0.043 dB and 0.049 dB under that of steps of 48, on the safe side, where steps of 8 read it up to 0.144 dB under. Code 001 therefore takes steps of 16 cycles. Code 111 keeps steps of 8, since 16 would add 768 cycles to the benches (section Wall time). The table gives the hold study on the hybrid of fc961da, with `--cells extracted`.

| Point | P1dB of code 111 | with the holds tripled | P1dB of code 001 | with the holds tripled |
|---|---|---|---|---|
| tt | 15.270 dBm | 15.353 dBm | 4.745 dBm | 4.797 dBm |
| slow | 11.879 dBm | 11.968 dBm | -0.868 dBm | -0.834 dBm |
| fast | 16.597 dBm | 16.679 dBm | 6.610 dBm | 6.653 dBm |
| ff, 1.62 V, 125 C | 12.762 dBm | 12.916 dBm | 1.570 dBm | 1.610 dBm |

Every figure is higher with the longer holds, so the bench reads P1dB on the safe side, by at most 0.090 dB at the corners of CI and 0.154 dB for code 111 at ff, 1.62 V and 125 C. With the replicas held, the clamp's push on the gate now sets the lag of code 111 too, which had moved by at most 0.068 dB on 71a71b4. A run at a fixed drive of 12 dBm, which had held the output of code 001 to 0.001 dB over 120 cycles on the schematic of af8f1fc, was not made again, so we have no reading of why it did not show the movement.

The unit tests drive a hard clipper in ngspice, whose compression has a closed form, with the deck's own sweep lines. Its P1dB agreed with the closed form to 0.0027 dB and its PAE to 0.059 % of the value.

### Rated drive

The stress and ladder benches drive the stage at a fixed 8.85 dBm of available power. The power bench's post script reads that drive from benches/stress.sp and benches/ladder.sp, fails the run when the two differ, and prints rated_drive_margin_db, the drive less pin_p1db_111_dbm. The row rated_drive_margin of our own configuration holds it within 0 to 1 dB at tt alone, as Design review of the plan, finding S3 asks, and it replaced a goal that signoff could not read (finding V5). The row is judged on the extracted stage.

The drive was 6.1 dBm until the networks were designed on the hybrid, where the input P1dB of code 111 at tt rose to 7.399 dBm. On the schematic with the same networks it is 6.658 dBm. We set the drive to 7.55 dBm, which lay 0.151 dB above the hybrid's and 0.892 dB above the schematic's.

The replicas' capacitors and the reference step of 16 cycles raised the input P1dB of code 111 at tt to 7.576 dBm on the hybrid and to 6.866 dBm on the schematic, in `python3 blocks/pa_stage/study.py bench --cells extracted` and `signoff run signoff/pa_stage.toml --only spec` on fc961da, so the hybrid's margin fell to -0.026 dB. We set the drive to 7.72 dBm, midway between the least drive that holds the row on the hybrid and the greatest that holds it on the schematic (section Sizing study). The window is 1 dB wide and the two lay 0.71 dB apart, so the drive was set again on the extracted stage.

On the first run of the laid-out stage, `signoff run signoff/pa_stage.toml --only spec` on the layout of cfab835 with the networks of the hybrid, the input P1dB of code 111 at tt was 7.804 dBm and the margin -0.084 dB. We set the drive to 8.30 dBm, 0.5 dB above it. With the networks designed again on the extracted stage (section Networks), `signoff sim signoff/pa_stage.toml power --corner tt` gave an input P1dB of 7.743 dBm and a margin of 0.557 dB, so the drive stayed. The drive is no longer held on the schematic or on the hybrid.

The clamps under the cells, nine eighths of each cell's width, load the gates, so the input P1dB of code 111 at tt rose to 8.330 dBm and the margin fell to -0.030 dB in `signoff run signoff/pa_stage.toml` on the working tree of the review repairs. The drive is now 8.85 dBm, and the next run of the same command gave a margin of 0.521 dB.

### Stress

The stress bench probes the three terminals of every LV and HV device of the stage under the schematic's names, the off cells, the bias, the clamps and the decoupling included, and takes the largest of |Vds|, |Vgs| and |Vgd| over the last four of its 12 cycles. The bench starts each code from its own DC point, so the stress rows hold for steady codes and for a code changed with the drive off. A change of code under drive fails the LV limit. tests/test_stress_probes.py flattens the schematic and fails if a device has no probe or a probe of the other kind. The unit tests check the post script against sinusoids of known amplitude in ngspice, which it read to within 2 uV.

The bench also writes the body current of each rppd of the stability network, XRS, XRF and XRD, into rppd_CODE.txt for each code. ngspice gives it as the OSDI vector ibody of the r3_cmc device NR1 inside the kit's rppd subcircuit, such as `@n.xdut.xrs.nr1[ibody]`, which a transient keeps only under a .save line, and the deck saves all beside the three vectors, so that every voltage it wrote before is still there. In a scratch run at tt the deck of 207e0e8 wrote stress files byte for byte equal to those of the deck of 4b8c2a7 for all eight codes. The post script takes each body's RMS current over the same last four cycles as the peaks, divides it by the drawn width that the post command gives with `--rppd XRS=6 --rppd XRF=3 --rppd XRD=8`, and prints the greatest over the bodies and codes as rppd_current_ma_per_um, with each code's as rppd_current_CODE_ma_per_um, and names the resistor and code on stderr. A missing file, column or width, a garbled value, an unknown resistor or a width given twice fails the run, and without any `--rppd` the script reads the peaks alone. The stress and crossings studies of blocks/pa_stage/study.py give it the configured widths. tests/test_stress_rppd.py holds the post command's widths equal to the w of the same instances in blocks/pa_stage/pa_stage.spice and to the deck's saved vectors. It runs the deck for code 111 at tt on the schematic with the voltage across each body written beside its current, and the body currents' RMS agreed with that of V / R, with R the hand value of section rppd divider, within 0.014 %, where the test allows 0.1 %. signoff's help says that it renumbers the devices of an extracted netlist, so that a device vector needs --schematic, and the deck's three vectors will have to be read another way once the stage is laid out.

The table gives the greatest RMS current per um of each body over the eight codes, from `python3 blocks/pa_stage/study.py bench --bench stress --jobs 2` on 207e0e8 for the schematic and the same with `--cells extracted` for the hybrid. Code 111 gives the greatest of every body at every point.

| Point | XRS, 6 um, schematic | XRF, 3 um, schematic | XRD, 8 um, schematic | XRS, hybrid | XRF, hybrid | XRD, hybrid |
|---|---|---|---|---|---|---|
| tt, 1.98 V, -40 C | 0.8834 | 0.9867 | 1.0451 | 0.8820 | 0.9609 | 0.9620 |
| tt, 1.98 V, 125 C | 0.8885 | 0.8539 | 0.8450 | 0.8865 | 0.8243 | 0.7740 |
| ss, 1.98 V, -40 C | 0.8405 | 0.9178 | 1.0809 | 0.8394 | 0.8928 | 0.9998 |
| ss, 1.98 V, 125 C | 0.8446 | 0.7844 | 0.8574 | 0.8428 | 0.7567 | 0.7888 |
| ff, 1.98 V, -40 C | 0.9326 | 1.0583 | 0.9865 | 0.9306 | 1.0317 | 0.9034 |
| ff, 1.98 V, 125 C | 0.9390 | 0.9213 | 0.8042 | 0.9371 | 0.8886 | 0.7317 |

The figures are in mA/um. The greatest is 1.0809 mA/um in XRD at ss, 1.98 V and -40 C on the schematic, 0.119 mA/um under the rating, and 1.0317 mA/um in XRF at ff, 1.98 V and -40 C on the hybrid, 0.168 mA/um under it. The same hybrid run on 9349734, whose power cells carry the substrate tie between their arrays, moved the greatest figure of each point by at most 0.0001 mA/um. The cold points carry the most in XRF and XRD, and XRS changes little with temperature. The peaks of the same runs are those of section Sizing study to the digit. `signoff run signoff/pa_stage.toml --only spec -j 2` on 509a45b read the row's schematic item as 1.080874 mA/um at the slow corner, 1.98 V and -40 C, as the study did, and the row stands open in signoff/pending until the stage is laid out. With the replicas' capacitors and the rated drive of 7.72 dBm, on d73500b, the greatest is 1.0914 mA/um in XRD at ss, 1.98 V and -40 C on the schematic, 0.109 mA/um under the rating, in `signoff run signoff/pa_stage.toml --only spec`, and 1.0466 mA/um in XRF at ff, 1.98 V and -40 C on the hybrid, 0.153 mA/um under it, in `python3 blocks/pa_stage/study.py bench --cells extracted --bench stress`. Code 111 still gives the greatest at every point.

The bench also writes RFIN and the three cells' gates into gates_CODE.txt. With `--off-gates 400,300,175`, the cells in the order of a code's bits, the post script takes the carrier's amplitude at each off cell's gate over the last four cycles as a fraction of that at RFIN, and prints the greatest over the off cells of each code and over all codes as off_gate_ratio (Design review of the plan, Sixth review, case L4). The row off_gate_ratio of our own configuration holds it at 0.1, the bound of the unit test of the off-cell gates on the schematic, at the six stress points. The gates are read at the labels where each gate bar leaves its cell (section The stage layout). tests/test_stress_off_gates.py checks the post script against sines with offsets and harmonics, and against sines that ngspice sampled, whose ratio it read within 0.2 %. The table is from `signoff run signoff/pa_stage.toml` on the working tree of the review repairs, at the rated drive of 8.85 dBm.

| Point | off_gate_ratio | LV peak | HV peak | rppd_current |
|---|---|---|---|---|
| tt, 1.98 V, -40 C | 0.0619 | 1.301 V | 2.181 V | 1.028 mA/um |
| tt, 1.98 V, 125 C | 0.0744 | 1.329 V | 2.146 V | 1.037 mA/um |
| ss, 1.98 V, -40 C | 0.0689 | 1.364 V | 2.165 V | 0.991 mA/um |
| ss, 1.98 V, 125 C | 0.0832 | 1.369 V | 2.159 V | 0.973 mA/um |
| ff, 1.98 V, -40 C | 0.0560 | 1.231 V | 2.203 V | 1.103 mA/um |
| ff, 1.98 V, 125 C | 0.0676 | 1.306 V | 2.133 V | 1.116 mA/um |

The 400 cell with every cell off gives the greatest ratio at every point, 0.017 under the row at ss, 1.98 V and 125 C. An off clamp holds its gate with its channel, whose resistance rises with temperature and at the slow corner. The LV peaks are lower than on 1248a26 (section Figures on the extracted stage), since an off cell's gate swings less with the wider clamps, and the bench now reads each gate at its gate bar, where it read the DC block's plate before.

The bias nodes hold their charge through large resistors, so a short run could read the stress before the drive has shifted them (Design review of the plan, finding T6). `python3 blocks/pa_stage/study.py settling` runs the stress deck at 12 cycles and at ten times as many. The first runs on 6da0859 took the two points of the finding, the runs on adb4b01 added ff, 1.98 V and 125 C, and the runs on the schematic of 71a71b4 took the two hot, fast points again after the enable inverter was widened.

| Point | Run on | Cycles | LV peak of code 111 | HV peak of code 111 | LV peak of all codes | HV peak of all codes |
|---|---|---|---|---|---|---|
| ff, 1.98 V, -40 C | 6da0859 | 12 | 0.9678 V | 2.3264 V | 1.2049 V | 2.3264 V |
| ff, 1.98 V, -40 C | 6da0859 | 120 | 0.9698 V | 2.3288 V | 1.2049 V | 2.3288 V |
| ss, 1.98 V, 125 C | 6da0859 | 12 | 1.0590 V | 2.1368 V | 1.3047 V | 2.1368 V |
| ss, 1.98 V, 125 C | 6da0859 | 120 | 1.0547 V | 2.1372 V | 1.3002 V | 2.1372 V |
| ff, 1.98 V, -40 C | adb4b01 | 12 | 0.9642 V | 2.3432 V | 1.2037 V | 2.3432 V |
| ff, 1.98 V, -40 C | adb4b01 | 120 | 0.9671 V | 2.3467 V | 1.2036 V | 2.3467 V |
| ss, 1.98 V, 125 C | adb4b01 | 12 | 1.0539 V | 2.1384 V | 1.2973 V | 2.1384 V |
| ss, 1.98 V, 125 C | adb4b01 | 120 | 1.0496 V | 2.1392 V | 1.2944 V | 2.1392 V |
| ff, 1.98 V, 125 C | adb4b01 | 12 | 1.0920 V | 2.1110 V | 1.2111 V | 2.1110 V |
| ff, 1.98 V, 125 C | adb4b01 | 120 | 1.1889 V | 2.1152 V | 1.2118 V | 2.1152 V |
| ff, 1.98 V, 125 C | 71a71b4 | 12 | 1.1118 V | 2.1332 V | 1.2162 V | 2.1332 V |
| ff, 1.98 V, 125 C | 71a71b4 | 120 | 1.1093 V | 2.1393 V | 1.2162 V | 2.1393 V |
| ff, 1.62 V, 125 C | 71a71b4 | 12 | 0.9736 V | 1.6986 V | 1.0485 V | 1.6986 V |
| ff, 1.62 V, 125 C | 71a71b4 | 120 | 0.9710 V | 1.7000 V | 1.0437 V | 1.7000 V |

At the first two points no figure moves by more than 4.5 mV, under the 10 mV of finding T6, so the bench starts from the quiescent bias and runs 12 cycles. The cascode gate sits on the clamp device's drain and its rppd load of 2.1 kohm, not on a diode-connected replica as in finding T6. On adb4b01 the LV peak of code 111 rose by 97 mV in the long run at ff, 1.98 V and 125 C, while an on cell's clamp leaked its gate bias away (section Switching and bias). With the wider inverter no peak of code 111 or of all codes moves by more than 6.1 mV at either hot, fast point.

We tried 10 cycles read over the last two with `python3 blocks/pa_stage/study.py stress`, which runs the deck beside 12 cycles read over four, at the six stress points on e36f350. At five points every peak of every code stayed within 0.7 mV, but at ff, 1.98 V and 125 C the LV peak of code 111 read 7.88 mV low, 1.0841 V against 1.0920 V, over the 5 mV that we allow. The bias there was still moving on e36f350, before the inverter was widened, so the bench keeps 12 cycles read over four.

### Ladder

The ladder bench drives the seven codes for 12 cycles each at the rated drive and reads only the load voltage and the supply currents. signoff lets a deck probe only the nets labelled in the top cell under a layout fault, so the ladder runs unchanged on the faulted stage of fingers_removed_300 (Design review of the plan, finding R2), and tests/test_benches.py holds its control section to those probes. The post script takes the fundamental of the load voltage and the mean supply power over the last two cycles with the power bench's transforms. It gives the least rise of output power between neighbours in the order of total width of duiprimkit architecture, section 1. The figures are from the run of .ci/run on a clean clone of 496c783, on the schematic at the rated drive of 7.55 dBm.

| Code | Total LV width | Output power at tt | at slow | at fast |
|---|---|---|---|---|
| 001 | 175 um | 0.640 dBm | -3.795 dBm | 2.996 dBm |
| 010 | 300 um | 6.056 dBm | 1.785 dBm | 8.162 dBm |
| 100 | 400 um | 9.021 dBm | 4.869 dBm | 10.952 dBm |
| 011 | 475 um | 10.606 dBm | 6.607 dBm | 12.420 dBm |
| 101 | 575 um | 12.309 dBm | 8.570 dBm | 13.997 dBm |
| 110 | 700 um | 13.843 dBm | 10.367 dBm | 15.388 dBm |
| 111 | 875 um | 15.195 dBm | 12.107 dBm | 16.599 dBm |
| Least step | | 1.352 dB | 1.738 dB | 1.211 dB |

The least step lies between codes 110 and 111 at every corner, and the least of all is 1.211 dB at the fast corner, 1.111 dB above the row's 0.1 dB. The unit tests check the post script against sinusoids of known power.

`python3 blocks/pa_stage/study.py settling` on 6da0859 also runs the ladder deck at 12 cycles and at 120. At ff, 1.98 V and -40 C every code's output power rose by 0.05 to 0.09 dB in the long run and the least step went from 1.2942 dB to 1.3017 dB. At ss, 1.98 V and 125 C the output power moved by at most 0.080 dB and the least step went from 1.7767 dB to 1.8022 dB. The short run reads the least step low by at most 0.026 dB, so the bench keeps 12 cycles (finding T6).

On adb4b01 the same study also ran ff, 1.98 V and 125 C, which is a crossing of the operating ranges and not a CI corner. There the long run lowered the output power of code 100 from 6.813 dBm to 4.381 dBm, and the least step fell from 1.517 dB to 0.487 dB, because an on cell's clamp leaked its gate bias away (section Switching and bias). On the schematic of 71a71b4, with the wider inverter, the least step goes from 1.5538 dB after 12 cycles to 1.5694 dB after 120 at ff, 1.98 V and 125 C, and from 1.5974 dB to 1.6267 dB at ff, 1.62 V and 125 C. No code's output moves by more than 0.125 dB at either point, code 100 at ff, 1.62 V and 125 C.

The fault fingers_removed_300 of signoff/pa_stage.toml halves pa_cell_300 in its layout parameters and its schematic, to 150 um of LV width in 24 fingers. signoff runs the ladder on it, and on the schematic the ladder then falls between codes 100 and 011, by 0.632 dB at tt, 0.790 dB at slow and 0.639 dB at fast. The plan expected a fall of about 1.3 dB between codes 001 and 010, but code 010 stays 0.95 dB above code 001 at tt with half its cell, and we have not looked into why. The figures are from `signoff sim signoff/pa_stage.toml ladder --schematic` at the three corners on a copy of the working tree before 6da0859 with the patch applied, and the run of .ci/run on a clean clone of 6da0859 caught the fault with a least step between -0.790 dB and -0.632 dB at the three corners. With the networks and the rated drive of the hybrid, the run on 496c783 caught it with a least step between -1.040 dB and -0.869 dB.

### Stability

The stability bench holds two instances of the stage in one deck. One sits between the bench networks at ports 1 and 2, and the other between ideal bias tees of 1 H and 1 F at ports 3 and 4. For each code an sp analysis runs from 1 Hz to 100 MHz at 20 points a decade and from 100 MHz to 10 GHz at 100 points a decade. The deck computes mu and the port margins 1 - |S11|^2 and 1 - |S22|^2 of both instances in double precision over both bands. The bare stage is read from 1 GHz for the stretch row stability_bare as mu_bare_min, and from 10 MHz up to 1 GHz for mu_bare_min_low, which the bench prints for the datasheet and which gates nothing. Its ideal bias tees reflect all the power near DC, so its columns under 10 MHz are not read. The post script also writes each code's S-parameters between the networks to a Touchstone file at full precision.

mu is read as the deck writes it, also where a port reflects more than it receives and its margin is negative, since that is what the rows exist to catch. The post script fails the run only where a margin of the stage between the networks lies within 1e-9 of zero, where mu is rounding noise (Design review of the plan, finding V2). A missing or garbled table or column of that stage fails the run as well, but a bare figure never voids it. Where a bare column is missing or not a number, or a bare margin lies within the same floor, in the span of a bare figure, that figure is left out with a line on stderr that names the code, the cause and the frequency, and the figures with the networks are still printed.

mu_min, the least mu from 1 Hz to 10 GHz, is 1.0548 at tt and slow, at 25 Hz and 16 Hz, where the bench networks alone set it, and 1.0522 for code 111 at 10 GHz at the fast corner on the hybrid. The table gives each code's least mu with the networks from 1 GHz to 10 GHz, the bare stage's from 1 GHz to 10 GHz and the bare stage's from 10 MHz to 1 GHz, on the hybrid with `python3 blocks/pa_stage/study.py bench --cells extracted --bench stability` on 71a71b4.

| Code | Above 1 GHz at tt | at slow | at fast | Bare at tt | at slow | at fast | Bare below 1 GHz at tt | at slow | at fast |
|---|---|---|---|---|---|---|---|---|---|
| 000 | 1.1089 | 1.1060 | 1.1107 | 1.0661 | 1.0644 | 1.0669 | 1.0001 | 1.0000 | 1.0001 |
| 001 | 1.0978 | 1.0974 | 1.0979 | 1.0575 | 1.0579 | 1.0569 | 0.9848 | 0.9906 | 0.9805 |
| 010 | 1.0903 | 1.0919 | 1.0890 | 1.0519 | 1.0538 | 1.0500 | 0.9693 | 0.9803 | 0.9615 |
| 011 | 1.0801 | 1.0840 | 1.0769 | 1.0439 | 1.0479 | 1.0404 | 0.9394 | 0.9588 | 0.9256 |
| 100 | 1.0849 | 1.0880 | 1.0822 | 1.0478 | 1.0511 | 1.0449 | 0.9550 | 0.9702 | 0.9441 |
| 101 | 1.0751 | 1.0805 | 1.0706 | 1.0400 | 1.0453 | 1.0354 | 0.9247 | 0.9481 | 0.9083 |
| 110 | 1.0687 | 1.0757 | 1.0628 | 1.0350 | 1.0418 | 1.0290 | 0.9070 | 0.9347 | 0.8878 |
| 111 | 1.0599 | 1.0689 | 1.0522 | 1.0274 | 1.0365 | 1.0187 | 0.8783 | 0.9127 | 0.8551 |

The more cells are on, the lower mu, and code 111 is the least in every column. Its least bare mu above 1 GHz lies at 8.3 to 10 GHz. Below 1 GHz the bare stage is not unconditionally stable for any code but 000, while mu with the bench networks stays at or above 1.0548 there.

The unit tests run the deck with stand-ins for the stage. A lossy unilateral two-port of 100 ohm at each side gives a bare mu of 3.000, which is 1 / |S22| by hand. With -100 ohm at its output in place of 100 ohm, the output reflects more than it receives at both instances, and the run gives a bare mu of 1/3 and a least mu of 0.070 between the networks instead of failing. A stand-in whose input is DC-blocked fails at 1 Hz once the input network's shunt inductor is taken out. With the shunt inductor in, the same stand-in passes. scikit-rf reads the Touchstone files of a run of the stage at tt, and its S-parameters give the deck's mu to a relative 1e-9 at all 361 points of every code. mu lies above 1 exactly where scikit-rf's Rollet factor K lies above 1 and |delta| below 1.

## Sizing study

We kept s = 1 and k = 2.5 and the unit fingers of section The cells, with a 20 ohm load line. The study was first made on the schematic with `signoff sim signoff/pa_stage.toml BENCH --schematic` at all three corners together, and the point below was the first that met every row that has a bench. The specification judges the stage after extraction, so the stability network, the matching networks and the rated drive were then designed again on the hybrid, the stage's schematic with the power cells as `signoff extract` writes them with rc (sections Stability network, Networks and Rated drive).

The tables give every row on both. The schematic's figures are from `signoff run signoff/pa_stage.toml --only spec` on d73500b, and the hybrid's from `python3 blocks/pa_stage/study.py bench --cells extracted`, with the power, power_mc and stability benches on fc961da and the stress and ladder benches again on d73500b, which moved the rated drive from 7.55 dBm to 7.72 dBm and changed no other deck, netlist or post script. Both commits carry the replicas' capacitors and the power sweep's longer holds (sections Switching and bias and Power sweep). The last column gives the hybrid's closest margin, since the specification judges the stage after extraction. The schematic is the closer of the two in the P1dB of both codes, pout_monotonic, both current densities, hv_stress and rated_drive_margin, whose schematic figure lies 0.146 dB under the row's upper end. The hybrid is the closer in PAE, the three stability rows and lv_stress.

| Row | Limit | Schematic, tt | slow | fast | Hybrid, tt | slow | fast | Closest margin on the hybrid |
|---|---|---|---|---|---|---|---|---|
| p1db_111 | at least 10 dBm | 15.058 | 11.519 | 16.431 | 15.270 | 11.879 | 16.597 | 1.879 dB at slow |
| p1db_001 | at least -3 dBm | 4.808 | -0.964 | 6.810 | 4.745 | -0.868 | 6.610 | 2.132 dB at slow |
| pae_p1db_111 | at least 7.1 % | 28.65 | 17.66 | 32.35 | 29.30 | 16.95 | 33.70 | 9.85 points at slow |
| pout_monotonic | at least 0.1 dB | 1.346 | 1.744 | 1.199 | 1.435 | 1.842 | 1.277 | 1.177 dB at fast |
| stability | at least 1.001 | 1.0548 | 1.0548 | 1.0548 | 1.0548 | 1.0548 | 1.0521 | 0.0511 at fast |
| stability_bare, a stretch row | at least 1.001 | 1.1511 | 1.1656 | 1.0902 | 1.0274 | 1.0365 | 1.0186 | 0.0176 at fast |
| stability_bare_binding, our own | at least 1.001 | 1.1511 | 1.1656 | 1.0902 | 1.0274 | 1.0365 | 1.0186 | 0.0176 at fast |
| rated_drive_margin, our own | 0 to 1 dB at tt | 0.854 | | | 0.144 | | | 0.144 dB at tt |
| current_density_power, our own | at most 0.15 mA/um | 0.0966 | 0.0522 | 0.1187 | 0.0986 | 0.0549 | 0.1169 | 0.0331 mA/um at fast |
| current_density_ladder, our own | at most 0.15 mA/um | 0.0665 | 0.0458 | 0.0796 | 0.0635 | 0.0444 | 0.0759 | 0.0741 mA/um at fast |

The five mismatch samples of p1db_111_mismatch at tt give 14.950 to 15.047 dBm on the schematic and 15.210 to 15.359 dBm on the hybrid, 5.210 dB over the limit in sample 1. The stress rows run at 1.98 V at both temperature limits in each process corner.

| Row | Limit | Cells | tt, -40 C | tt, 125 C | ss, -40 C | ss, 125 C | ff, -40 C | ff, 125 C | Closest margin |
|---|---|---|---|---|---|---|---|---|---|
| lv_stress | at most 1.6 V | schematic | 1.221 | 1.249 | 1.277 | 1.309 | 1.208 | 1.217 | 0.291 V at ss, 125 C |
| lv_stress | at most 1.6 V | hybrid | 1.322 | 1.340 | 1.373 | 1.387 | 1.264 | 1.325 | 0.213 V at ss, 125 C |
| hv_stress | at most 3.0 V | schematic | 2.500 | 2.147 | 2.484 | 2.132 | 2.519 | 2.152 | 0.481 V at ff, -40 C |
| hv_stress | at most 3.0 V | hybrid | 2.300 | 2.044 | 2.281 | 2.053 | 2.324 | 2.035 | 0.676 V at ff, -40 C |

The slow corner binds every power row, and the hybrid keeps at least 1.88 dB of P1dB there. On the hybrid the LV peak comes from codes 100, 011 and 101, each with a cell off, and it stays 0.213 V under the limit, so the off cells need no lower cascode gate. The HV peak comes from a cell of code 111, and the schematic's is the higher, 2.519 V at ff, -40 C. The rated drive lies 0.144 dB above the input P1dB of code 111 at tt on the hybrid and 0.854 dB above it on the schematic, inside the row's window on both. Code 001 at its own 1 dB point draws the most current per um at every corner, 0.79 of the layout's constant at the fast corner on the schematic.

Against the same runs on 75d03a2, before the replicas' capacitors and the longer holds, the hybrid's P1dB at the slow corner rose by 0.435 dB for code 001 and by 0.239 dB for code 111.

The bare stage's least mu from 10 MHz to 1 GHz, which the stability bench prints for the datasheet and which no row judges, is 0.865, 0.902 and 0.839 at tt, slow and fast on the schematic and 0.878, 0.913 and 0.855 on the hybrid, each for code 111. Below 1 GHz the stage is therefore stable only with a source and load that hold it, as the bench networks do.

### The cascode bias at the slow corner

At ss, 125 C and 1.62 V the cascode gates sit at 1.548 V, 0.072 V below VDD (`study.py cascode` on 5008809, and the cascode bias has not changed since), and P1dB is 11.519 dBm on the schematic and 11.879 dBm on the hybrid. At the six 1.98 V points the LV peak is at most 1.309 V on the schematic and 1.387 V on the hybrid (Design review of the plan, finding T5, and section Sizing study). The bias has no reference voltage of its own. Both biases are taken from VDD and the enables through rppd, so the stress rows at 1.98 V already cover the top of the supply, and finding T7 asks for nothing more here.

### Crossings

The crossings of duiprimkit architecture, section 2 were run for the power, stress, ladder and stability benches with `python3 blocks/pa_stage/study.py crossings --cells extracted` on d73500b, and on the schematic with `python3 blocks/pa_stage/study.py crossings` on the same commit, whose replicas carry their capacitors. The first five points take the passives of their process corner, wcs with ss and bcs with ff, and the last two the other passives. The monitor bench does not exist yet, so unbuilt:study:corner_crossings stays open for it.

| Point | P1dB of code 111, schematic | hybrid | PAE, schematic | hybrid | P1dB of code 001, schematic | hybrid |
|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C | 14.360 dBm | 14.590 dBm | 28.15 % | 28.50 % | 3.293 dBm | 3.136 dBm |
| ss, 1.98 V, -40 C | 16.660 dBm | 16.881 dBm | 32.73 % | 33.90 % | 6.720 dBm | 6.550 dBm |
| ss, 1.98 V, 125 C | 14.394 dBm | 14.710 dBm | 23.27 % | 23.55 % | 2.913 dBm | 3.084 dBm |
| ff, 1.62 V, 125 C | 12.433 dBm | 12.762 dBm | 20.37 % | 20.23 % | 1.399 dBm | 1.570 dBm |
| ff, 1.98 V, 125 C | 14.760 dBm | 15.013 dBm | 24.44 % | 24.96 % | 4.712 dBm | 4.649 dBm |
| ss, 1.62 V, 125 C, bcs passives | 11.169 dBm | 11.508 dBm | 16.99 % | 16.50 % | -1.432 dBm | -1.344 dBm |
| ff, 1.98 V, -40 C, wcs passives | 16.518 dBm | 16.687 dBm | 32.47 % | 33.76 % | 7.029 dBm | 6.805 dBm |

The least margin is the P1dB of code 111 at ss, 1.62 V and 125 C with bcs passives, 1.508 dB on the hybrid and 1.169 dB on the schematic, 0.371 dB and 0.350 dB closer than the slow corner of CI. Code 001 keeps 1.656 dB there on the hybrid and PAE 9.40 points.

The other benches on the hybrid give the table below. The stress points at 1.98 V with the passives of their corner are those of section Sizing study.

| Point | LV peak | HV peak | rppd current | Least ladder step | mu_min | mu_bare_min |
|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C | 1.212 V | 1.839 V | 0.873 mA/um | 1.533 dB | 1.0548 | 1.0307 |
| ss, 1.98 V, -40 C | in section Sizing study | | | 1.390 dB | 1.0548 | 1.0244 |
| ss, 1.98 V, 125 C | in section Sizing study | | | 1.779 dB | 1.0548 | 1.0316 |
| ff, 1.62 V, 125 C | 1.127 V | 1.691 V | 0.970 mA/um | 1.643 dB | 1.0548 | 1.0306 |
| ff, 1.98 V, 125 C | in section Sizing study | | | 1.623 dB | 1.0548 | 1.0270 |
| ss, 1.62 V, 125 C, bcs passives | 1.178 V | 1.699 V | 0.977 mA/um | 1.688 dB | 1.0548 | 1.0329 |
| ff, 1.98 V, -40 C, wcs passives | 1.249 V | 2.359 V | 1.019 mA/um | 1.393 dB | 1.0543 | 1.0202 |

Every row that was run holds at every crossing on the hybrid. The greatest HV peak is 2.359 V at ff, 1.98 V and -40 C with wcs passives, 0.035 V above that of the fast corner on the hybrid, and the least ladder step is 1.390 dB at ss, 1.98 V and -40 C. The bare stage's least mu is 1.0202 at ff, 1.98 V and -40 C with wcs passives, 0.0016 over that of the fast corner. On the schematic the greatest HV peak is 2.558 V and the greatest rppd current 1.096 mA/um, both at ff, 1.98 V and -40 C with wcs passives, and the least ladder step is 1.284 dB at ss, 1.98 V and -40 C.

### Wall time

An extraction writes every finger as its own device, so the stage's benches on its extracted layout cost far more a cycle than on its schematic. Until the stage is laid out, we measure that cost on the hybrid, the stage's schematic with the power cells as `signoff extract` writes them, with every other MOS instance split one device a finger as an extraction will split it. `python3 blocks/pa_stage/study.py cost --cells extracted` writes that netlist, counts its devices and times the ladder deck on it at tt, one run alone in one ngspice thread. The table gives the runs on 05691c1, the first with the stage's schematic of 5c9b20a (`--stage`) and the ngspice defaults (`--spice-options ""`). The four runs followed each other with no other study beside them.

| Stage | MOS devices | Solver | Step | Time of the ladder, 84 cycles | Cost a cycle |
|---|---|---|---|---|---|
| clamps in fingers of 6.25 um, decoupling in 340 fingers of 10 um | 733 | Sparse 1.3 | 2 ps | 302.9 s | 3.605 s |
| the same | 733 | KLU | 2 ps | 191.1 s | 2.275 s |
| clamps in fingers of 18.75 um, decoupling in 170 fingers of 20 um | 493 | KLU | 2 ps | 144.2 s | 1.717 s |
| the same | 493 | KLU | 4 ps | 76.6 s | 0.912 s |

The power cells hold 280 of the devices, the clamps 105 before and 35 after, the decoupling 340 before and 170 after, and the biases and inverters 8. Each step of the table cut the cost, and together they cut it from 3.605 s to 0.912 s a cycle. The enable inverters were later drawn in two fingers each (section Switching and bias), which makes 496 devices, and the cost was not measured again.

The projection below counts the benches' cycles as they stand and takes 0.912 s a cycle. The stability bench's sp analysis took 29.7 s a run on the hybrid at tt, with the clamps written as drawn, and the finger fault's rebuild takes 0.9 s for `make cells` and 5.7 s for the extraction of the three cells.

| Bench | Runs | Cycles a run | Cycles | One-thread minutes | Two-core minutes |
|---|---|---|---|---|---|
| power | 3 corners | 320 | 960 | 14.6 | 7.3 |
| power_mc | 5 samples | 112 | 560 | 8.5 | 4.3 |
| stress | 6 points | 96 | 576 | 8.8 | 4.4 |
| ladder | 3 corners | 84 | 252 | 3.8 | 1.9 |
| ladder of the fault fingers_removed_300 | 3 corners | 84 | 252 | 3.8 | 1.9 |
| stability | 3 corners | sp analysis | | 1.5 | 0.7 |
| rebuild and extraction of fingers_removed_300 | 1 | | | 0.1 | 0.1 |
| Total | | | 2600 | 41.1 | 20.6 |

The two-core column halves the one-thread time, since signoff runs the benches' runs side by side and the longest single run, a power run of 320 cycles, takes 4.9 minutes. The rebuild and extraction run alone, on one core. The stage's own wiring adds devices and nets that the hybrid does not hold, and the whole stage's extraction will take longer than the three cells', so the table leaves about 9 minutes of the 50 that we allow the benches on one thread. At the cost of the table's first row, the 2312 cycles that the benches ran on 5c9b20a would have taken 139 minutes on one thread. The figures of the stage's layout replace this projection once it is drawn.

The benches' cycles came down from 2312 to 2224 (Design review of the plan, finding V8), since the power sweep lost its 3 dB steps between the reference step and the 1 dB steps, 208 cycles a run against 224 (section Power sweep). They rose again to 2600 when the reference step and the steps of code 001 were held 16 cycles, 320 cycles a power run and 112 a mismatch run. The stress bench keeps its 12 cycles (section Stress).

On the extracted stage, `signoff sim signoff/pa_stage.toml power --corner tt`, one run alone on this machine of eight cores, took 623 s for the 320 cycles of the sweeps before they were shortened, 1.95 s a cycle, about twice the hybrid's 0.912 s. The stage's extraction holds 9059 resistors against the three cells' 2375, so its wiring, and not its device count, doubled the cost. At that cost the benches' 2600 cycles would take about 85 minutes on one thread, more than the hour that CI has on two cores, so the power sweeps lost the 1 dB steps that lay more than about 3 dB below the least compression of the extracted stage (section Power sweep). A power run now holds 240 cycles and a mismatch run 80, and the benches hold 2200 cycles with the finger fault's ladder.

## CI time

CI must end within 60 minutes on a machine of two cores (duiprimkit architecture, section 7), and .ci/run fails when `make` and `make test` together pass that limit. `.ci/run` on a clean clone of 1248a26, with an empty HOME and under `taskset -c 0,1` on this machine of eight cores, passed in 58 min 25 s. Under that mask signoff ran two benches side by side, so each run's wall time below is close to its time alone on one core.

| Step | Runs | Time |
|---|---|---|
| unit tests | 726 cases | 140 s |
| drc, lvs and pex of the stage, its cells and the passive test cells | 7 cells | 43 s, 10 s and 34 s |
| spec of the extracted stage | 20 runs, two at a time | 2616 s |
| faults guard_ring_removed, gate_clamps_removed, fingers_removed_300 and output_damping_removed | 4 patches | 694 s |
| drc, lvs, pex and spec of the primitive size sweep | 24 cells | 23 s, 15 s, 19 s and 22 s |

| Bench on the extracted stage | tt | slow | fast |
|---|---|---|---|
| power, 240 cycles | 562 s | 562 s | 621 s |
| power_mc, 80 cycles, five samples at tt | 202, 237, 234, 208 and 217 s | | |
| stress, 96 cycles, at 1.98 V and -40 C | 220 s | 211 s | 252 s |
| stress, 96 cycles, at 1.98 V and 125 C | 231 s | 219 s | 244 s |
| ladder, 84 cycles | 212 s | 219 s | 203 s |
| stability, sp analysis | 101 s | 81 s | 80 s |
| ladder of fingers_removed_300 | 233 s | 213 s | 209 s |

The faulted copy of fingers_removed_300 was drawn again in 3 s, and its extraction and its three ladders took 683 s. The two-core run leaves 1 min 35 s of the hour, so it has no room for the monitor's bench. The next levers are the cycles of the power sweeps above each code's compression, about 40 cycles a power run, and the resistors of the stage's VSS, 5923 of the extraction's 9059. Stopping the decoupling's finger lines at Metal2 raised that count to 6747 in a trial that was not kept, and we have not traced where the pieces come from or measured what either lever would save. The same .ci/run on all eight cores takes about 25 minutes, as the runs of section Figures on the extracted stage suggest, but no whole .ci/run on eight cores of 1248a26 was timed.

