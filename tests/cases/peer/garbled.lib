/*
 * -----------------------------------------------------------------------------
 * garbled.lib
 * CharLib output cut short inside a pin group
 * -----------------------------------------------------------------------------
 */

library (charlib_sg13g2_inv_1) {
  cell (SG13G2_INV_1) {
    pin (A) {
      direction : input;
      capacitance : 0.002758
