/* ---------------------------------------------------------------------------------------- */
/* v2s_cells.lib  pin directions for the SPICE converter tests                              */
/* ---------------------------------------------------------------------------------------- */

library (v2s_cells) {
  cell (dff) {
    pin (CLK) { direction : "input"; }
    pin (D) { direction : "input"; }
    pin (Q) { direction : "output"; }
    pin (Q_N) { direction : output; }
  }
  cell (inv) {
    pin (A) { direction : "input"; }
    pin (Y) { direction : "output"; }
  }
}
