* ----------------------------------------------------------------------------
* postamp.spice : three-cell limiting post-amplifier
* ----------------------------------------------------------------------------
* Three inverting cells, so outp falls when inp rises.

.subckt postamp vdd vss inp inn outp outn ib rx_en

xcell1 vdd vss inp  inn  o1p  o1n  ib rx_en postamp_cell
xcell2 vdd vss o1p  o1n  o2p  o2n  ib rx_en postamp_cell
xcell3 vdd vss o2p  o2n  outp outn ib rx_en postamp_cell

* ============================================================================
* Wire load estimates
* ============================================================================
* Only the wires between the cells are estimated here, because the level
* above places the cells. Each cell's own wiring comes from its layout.
cw1p  o1p  vss  10f
cw1n  o1n  vss  10f
cw2p  o2p  vss  10f
cw2n  o2n  vss  10f

.ends postamp
