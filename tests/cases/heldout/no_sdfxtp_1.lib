/* ----------------------------------------------------------------------
 * no_sdfxtp_1.lib  A written library that holds no flip-flop
 * ---------------------------------------------------------------------- */
library (heldout_no_flop) {
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_derate_from_library : 1.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_upper_threshold_pct_rise : 80.0;
  cell ("sky130_fd_sc_hd__buf_8") {
    area : 11.2608;
    pin ("A") {
      direction : "input";
    }
    pin ("X") {
      direction : "output";
      function : "A";
    }
  }
}
