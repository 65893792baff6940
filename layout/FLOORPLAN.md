# Floorplan of the drawn column (holsram16_column)

Contract between the array (layout/holsram16_column.tcl) and the periphery
(layout/holsram16_periph.tcl). Units um, origin at the column's lower-left.

## Column
- Width W = 6.30 (x from 0 to 6.30), one cell pitch H = 1.30.
- BL: met2, vertical, x centre 1.16, width 0.26.
- BLB: met2, vertical, x centre 5.14 (W - 1.16), width 0.26.
- Stack, bottom to top, each block's lower-left at x 0: sense amplifier at
  y 0, write driver on it, tap row (1.40), 16 rows (20.80, row 0 at the
  bottom), tap row (1.40), precharge. Heights of the periphery blocks come
  from their FIXED_BBOX.
- The tap rows' metal1 rails lie 0.10 or more inside the tap row, and the top
  tap row's n-well is joined to the precharge's n-well (x 2.13 to W - 2.13,
  overlapping its lower 0.30).
- The array draws BL and BLB (met2, 0.26 wide) only over the tap rows and the
  cells; each periphery block carries them to its top and bottom edges as
  it needs (the write driver through both, the sense amplifier to its top).

## Power
- Vertical met2 straps of the array over the whole column height, periphery
  included:
  - VSS: x 0 to 0.20 and W - 0.20 to W
  - VDD: x 0.40 to 0.60 and W - 0.60 to W - 0.40
  - at each via1 a met2 pad 0.26 wide: VSS x 0 to 0.26, VDD x 0.34 to 0.60
    (and their mirror images)
- The periphery keeps met2 free within 0.60 of x = 0 and x = W, so that the
  straps cross it, and brings VDD and VSS out as full-width horizontal met1
  rails (x 0 to W, at least 0.30 tall). The array script draws the via1
  where a strap crosses a rail of its own net.
- Inside the array VDD also runs on met2 at x = W / 2 (width 0.30); it ends
  in the tap rows, so the periphery may use met2 at the centre.

## Layers
- Array: wordlines on met1 (horizontal, in the cell rows only); poly only
  inside a cell; li1 and met1 for the cell's own wiring; no met3.
- Periphery: met1 rails as above; BL and BLB on met2 at the x centres above
  through the block's top and/or bottom edge; any met3 use reported.

## What the array needs from each periphery proc
- proc NAME {width x_bl x_blb}: draws into the current edit cell with its
  lower-left at (0, 0), or returns a cell name that the array places.
- Reported in PERIPH_STATUS.md: block height, the y of each VDD and VSS rail,
  the layer and position of each control pin (PRE_B, D, DB, WDEN, SAE,
  DOUT), and the edge(s) where BL and BLB leave the block.
- Every VDD and VSS rail is drawn by periphery_rail (nsd for VDD, psd for
  VSS): the array wraps that proc to record each rail and places the strap
  via1 at its y. Each control pin carries one label (findlabel finds it);
  the array copies every control label up to the top cell.

## Sense amplifier (holsram16_senseamp)
Height 37.14, the tallest block. Bands, bottom to top, with their rails:

| y | band |
|---|---|
| 0.6 | VSS rail |
| 1.5 to 4.8 | output band: NAND2 dout latch and output inverter |
| 6.55 | VDD rail |
| 7.0 to 11.4 | sensing band: node inverters RA and RB, set and reset gated by FIRE |
| 11.9 | VSS rail |
| 12.8 to 14.8 | tail, two 2.0/0.15 halves on one shared TAIL strip at x = W / 2 |
| 15.4 to 18.76 | latch NMOS, 3.36/0.3 |
| 21.21 to 22.21 | latch PMOS, 1.0/0.15 |
| 22.71 | VDD rail |
| 23.26 to 27.26 | isolation, 4.0/0.15, gates on ISO |
| 28.25 | VDD rail |
| 28.71 to 36.03 | local sae buffer: SAEN, ISO, FIREB = NAND (SAE, ISO), FIRE |
| 36.54 | VSS rail |

- Latch: each row holds dummy, A, B, dummy at x = W / 2 - 1.725, - 0.575,
  + 0.575, + 1.725. A and B are mirror images, sources inside (TAIL strips
  at W / 2 -+ 0.28, VDD strips at -+ 0.355), drains outside. SA and SAB
  are metal2 lines at W / 2 -+ 0.87 from the sensing band (y 9.3) to the
  isolation (y 23.7), so that they see the same neighbours all the way.
- Cross-coupling on metal1 only, both 1.445 long: SA onto the B gates at
  y 19.71, SAB onto the A gates at y 20.26, each 0.95 from its row.
- BL and BLB: metal2 at their x centres from the top edge down to y 26.8,
  then across to the isolation's outer strips.
- Pins: SAE metal3 across the full width at y 33.88 (it drives the buffer
  only); DOUT metal1 at x W / 2 - 2.22, y 2.9 to 3.3.
- Metal3: SAE at y 33.88; FIRE across at y 32.68 and y 12.475 (x 0.6 to
  5.7, inside the block) and down both sides at x W / 2 -+ 2.4; none
  elsewhere.
- ISO: metal2 at x = W / 2 from the isolation gates (y 27.58) up into the
  buffer.
