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
