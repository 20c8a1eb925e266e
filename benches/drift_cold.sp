drift_cold bench: calibrate at the corner, the die cools to -40 C, tracking, AC
*------------------------------------------------------------------------------
* drift_cold.sp  Notch after the die cools to -40 C with tracking on
*------------------------------------------------------------------------------
.include benches/harness.spice
.param die=-40
.include benches/drift.spice
.end
