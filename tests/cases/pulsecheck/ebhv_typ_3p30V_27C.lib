/* The CLK pin of ebhv_detff_cfi_1 only. The pulse widths are those that the pulse searches of
   ebhvdetgen.characterise found at typ_3p30V_27C on build/extracted/ebhv_detff_cfi_1.spice in make at
   572bcfd (with the keepers), with the searches at every CLK slew of the clock-to-Q index. */
library (ebhv_typ_3p30V_27C) {
  time_unit : "1ns";
  cell (ebhv_detff_cfi_1) {
    pin (CLK) {
      direction : input;
      clock : true;
      min_pulse_width_high : 0.175;
      min_pulse_width_low : 0.44;
    }
  }
}
