/* Made-up library for the kit check's reader: one latch with small tables and pin capacitances of known values. */
library (nokit_typ) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  cell (nokit_dlhq_1) {
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ( \
            "0.20, 0.30", \
            "0.40, 0.50" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0022;
      rise_capacitance : 0.0023;
      rise_capacitance_range (0.0020, 0.0025);
      fall_capacitance : 0.0021;
      fall_capacitance_range (0.0019, 0.0024);
    }
    pin (GATE) {
      direction : "input";
      rise_capacitance : 0.0026;
      fall_capacitance : 0.0017;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_2) {
          index_1 ("0.01, 0.5");
          values ( \
            "0.08, 0.85" \
          );
        }
      }
    }
  }
  cell (nokit_garbled_1) {
    pin (D) {
      direction : "input";
      rise_capacitance : 0.0023;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ( \
            "0.08, 0.85", \
            "0.09, 0.86" \
          );
        }
      }
    }
    pin (GATE) {
      direction : "input";
      rise_capacitance : 0.0026;
      fall_capacitance : 1.7fF;
    }
  }
}
