/* Made-up library for the Liberty table reader: one clock gate with small tables of known values. */
library (nokit_typ) {
  time_unit : "1ns";
  cell (nokit_lgcp_1) {
    area : 27.216;
    pin (GCLK) {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ( \
            "0.10, 0.20", \
            "0.30, 0.40" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ( \
            "0.11, 0.21", \
            "0.31, 0.41" \
          );
        }
      }
    }
    pin (GATE) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ( \
            "-0.04, -0.02", \
            "-0.10, -0.08" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ( \
            "0.07, 0.05", \
            "0.20, 0.15" \
          );
        }
      }
    }
  }
  cell (nokit_broken_1) {
    pin (GCLK) {
      timing () {
        related_pin : "CLK";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ( \
            "0.10, 0.20" \
          );
        }
      }
    }
  }
}
