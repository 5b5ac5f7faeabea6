# Design notes for the power cells

## The cells

Each power cell of the stage is an sg13_lv_nmos common-source array under an sg13_hv_nmos cascode array. The LV array has l = 0.13 um and the HV array l = 0.45 um on thick gate oxide. The LV drain strap and the HV source strap are one strap, the middle net, drawn once in Metal2 and Metal3. The two arrays are centred on each other, and each cell sits in its own closed p+ guard ring.

The LV widths are in the ratio 16 : 12 : 7 at 25 um of LV width per count times the scale s, and each count takes 4 fingers in both devices. The HV widths are k times the LV widths. The cells are drawn at s = 1 and k = 2.5, and the hand-written schematics in blocks/pa_stage carry the same sizes.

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

The fingers are vertical and share diffusion, so an array of n fingers has n + 1 lines, alternately source and drain from a source line on the left. Every source and drain line carries a column of contacts under Metal1 and a column of Via1 with Via2 stacked on it under Metal2 and Metal3, so the three metals run in parallel along the finger. The Metal2 and Metal3 of a source line continue down into the source strap, and those of a drain line up into the drain strap. The line width is set by the current and is worked out below. The finger pitch is 0.72 um in the LV array and 0.83 um in the HV array.

### Gates

Poly gate straps run across both ends of the fingers, each with a row of contacts under Metal1, and a Metal1 bar on the left joins the two straps. Feeding every finger from both ends allows the wide unit fingers that the simulation budget needs (duiprimkit architecture, section 6).

### Source and drain straps

The source strap, the middle strap and the HV drain strap are each drawn in Metal2 and Metal3 of the same outline and filled with Via2. The strap height is set by the current and is worked out below.

### Guard ring

The ring is p+ Activ with a row of contacts and a closed Metal1 loop over it. A Metal2 tie strap of the source strap's height carries the source strap out to both sides of the ring, where a column of Via1 on each side lands on the ring's Metal1. This ties the LV source to the substrate. The VSS pin is on the tie strap, so the stage takes the source current from Metal2 and the ring carries none of it.

## Current density

### Design current

The generators size the finger lines, their cuts and the straps from CURRENT_DENSITY_MA_PER_UM in blocks/pa_stage/power_cells.py, 0.05 mA per um of LV width, meant as the largest average drain current over all corners. This value is an estimate and not a measurement (Design review of the plan, finding C1). No power bench exists yet to measure it, and this section holds only the arithmetic that the constant drives.

### Limits

The limits are the specification's, from the SG13G2 Process Specification, section 2.15 (Maximum Current Densities), for 11 years at 105 C. A Metal1 line wider than 0.36 um may carry 1 mA per um, and a Metal2 or Metal3 line wider than 0.3 um 2 mA per um. A contact may carry 0.3 mA and a Via1 or Via2 0.4 mA.

Our temperature range reaches 125 C, so rules.DERATE_125C = 0.5 halves every limit. By Black's equation with an activation energy of 0.9 eV, the lifetime at 125 C is shorter by exp((0.9 eV / k_B) (1 / 378.15 K - 1 / 398.15 K)) = 4.0, and with a current exponent of n = 2 half the current restores it.

### Sharing between the metals of a line

The three metals of a finger line are in parallel, so each takes a share of the line current set by its sheet resistance. The shares are not known exactly, since each layer's sheet resistance varies on its own within the range of the SG13G2 Process Specification, section 2.13. We take each layer at its least sheet resistance and the others at their greatest, which gives the greatest share that layer can take. The function worst_shares in nmos_array.py does this, and a unit test compares it with the hand calculation below.

| Section of the line | Metals in parallel | Worst share of Metal1 | Worst share of Metal2 or Metal3 |
|---|---|---|---|
| Over the finger | Metal1, Metal2, Metal3 | 0.377 | 0.445 |
| Gap between the finger and the strap | Metal2, Metal3 | none | 0.585 |

Metal1 stops at the end of the finger, because the gate strap's Metal1 lies between it and the strap. Over the gap of about 0.86 um in the LV array, Metal2 and Metal3 carry the whole line current, which is why that section is listed apart. A line may carry the least, over both sections and all its metals, of the layer's derated limit divided by its worst share. For a 0.48 um line that is Metal1 over the finger, 0.5 x 1 mA/um x 0.48 um / 0.377 = 0.636 mA. The gap allows 0.82 mA and is not the bound.

### Worst case

Every cell carries the same current per finger and draws the same line, so the lines and their cuts are alike in all three. The strap current is largest in the 400 cell, which is therefore worked here. The line widths, strap heights and cut counts are those that `make cells` printed at s = 1 and k = 2.5 in the run of .ci/run on a clean clone of the commit that adds this sentence.

At the design current the 400 cell carries 0.05 mA/um x 400 um = 20 mA, or 20 mA / 64 = 0.3125 mA per finger. A line between two fingers collects the current of both, 0.625 mA, and nmos_array draws the least width that carries it, 0.48 um. The generator also refuses a line whose contacts, Via1 or Via2 would carry less than the line current at the derated limits, taking the cuts of a line to share its current evenly. An LV line holds 18 contacts, 15 Via1 and 15 Via2. An HV line carries the same current over 46 contacts, 38 Via1 and 38 Via2 and is not the worst.

nmos_array sizes each strap for half the cell current, as its docstring states, so the stage must tap the straps at their middle or along their length. Half of the 400 cell's current is 10 mA. A strap 5.0 um tall in Metal2 and Metal3 may carry 2 x 0.5 x 2 mA/um x 5.0 um = 10 mA, which meets it with no margin. For Via2 the whole cell current is taken to cross the 980 Via2 of the LV source strap, as if the stage tapped Metal3 alone.

The power rows of the specification allow a higher current. At the specification's PAE of 7.1 % and a P1dB near 11.6 dBm at the slow corner, code 111 may draw about 110 mA over 875 um of LV width, about 0.13 mA per um (Design review of the plan, finding C1). The 400 cell takes 110 mA x 400 / 875 = 50.3 mA of it, or 0.786 mA per finger and 1.57 mA on the worst line.

The table gives each element of the 400 cell at both currents. The margin is the derated limit over the current, and a margin below 1 is over the limit.

| Element | Count or width | Derated limit | Current at the design current | Margin | Current at the power rows' worst case | Margin |
|---|---|---|---|---|---|---|
| Finger line, Metal1 over the finger | 0.48 um | 0.636 mA per line | 0.625 mA | 1.02 | 1.57 mA | 0.40 |
| Finger line, Metal2 and Metal3 in the gap | 0.48 um | 0.820 mA per line | 0.625 mA | 1.31 | 1.57 mA | 0.52 |
| Strap, Metal2 and Metal3 | 5.0 um | 10 mA | 10 mA | 1.00 | 25.1 mA | 0.40 |
| Contacts on one LV line | 18 | 0.15 mA each | 0.035 mA each | 4.3 | 0.087 mA each | 1.7 |
| Via1 on one LV line | 15 | 0.2 mA each | 0.042 mA each | 4.8 | 0.105 mA each | 1.9 |
| Via2 on one LV line | 15 | 0.2 mA each | 0.042 mA each | 4.8 | 0.105 mA each | 1.9 |
| Via2 on the LV source strap | 980 | 0.2 mA each | 0.020 mA each | 9.8 | 0.051 mA each | 3.9 |

At the design current every element is within its derated limit, the lines and the straps with little margin. At the power rows' worst case the finger lines and the straps would exceed their limits at the present drawn sizes, while the contacts and vias would stay under them. The contacts set a ceiling for this finger whatever the metal, since 18 contacts at 0.15 mA carry 2.7 mA, or about 0.22 mA per um of LV gate width.

Via2 on the strap is the one element that is not worst in the 400 cell. The LV source strap of the 175 cell holds 176 Via2 for 0.05 mA/um x 175 um = 8.75 mA, or 0.050 mA each, and 0.125 mA each at the power rows' worst case. Both are under the derated limit.

The design current stays an estimate until the power bench prints the largest drain current per um and a goal holds the constant at or above it at every corner (duiprimkit architecture, section 6). The pending row unbuilt:study:current_density holds this open. The arithmetic here is from the drawn geometry. Signoff runs no current-density check, and no bench has simulated these currents.

## Area

In the same run of .ci/run, `signoff run signoff/pa_stage.toml` passed drc, lvs and pex with rc on all three cells and gave the areas below. The bounding boxes are those that `make cells` printed. The goals are the specification's stretch goals (duiprimkit architecture, section 3).

| Cell | Bounding box | Area | Stretch goal | Result |
|---|---|---|---|---|
| pa_cell_400 | 56.110 x 41.355 um | 2320.4 um2 | at most 2000 um2 | missed |
| pa_cell_300 | 42.830 x 37.605 um | 1610.6 um2 | at most 1500 um2 | missed |
| pa_cell_175 | 26.230 x 32.925 um | 863.6 um2 | at most 875 um2 | met |

The 400 and 300 cells miss their stretch area goals and stand in signoff/pending as unbuilt:row:area_cell_400 and unbuilt:row:area_cell_300. Most of the height is the two arrays' fingers, 6.25 um and 15.625 um, and the three straps. Wider lines or taller straps for a higher design current would make every cell larger.
