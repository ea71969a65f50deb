library (tiny) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  voltage_unit : "1V";
  time_unit : "1ns";
  default_input_pin_cap : 0.5;
  lu_table_template (slew_7) {
    variable_1 : input_net_transition;
    index_1 ("0.01, 0.1, 1");
  }
  cell (inv) {
    area : 5.4;
    cell_leakage_power : 100;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell ("nand2") {
    cell_leakage_power : 200;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.004;
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
    }
  }
  cell (dff) {
    cell_leakage_power : 500;
    leakage_power () {
      value : 700;
      when : "CLK";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    /* clock pin */
    pin (CLK) {
      clock : true;
      direction : input;
      capacitance : 0.005;
      internal_power () {
        when : "D";
        rise_power (slew_7) {
          values ("0.010, 0.011, 0.015");
        }
        fall_power (slew_7) {
          values ("0.020, 0.021, 0.025");
        }
      }
      internal_power () {
        when : "!D";
        rise_power (slew_7) {
          values ("0.030, 0.031, 0.035");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        cell_rise (slew_7) {
          values ( \
            "0.1, 0.2, 0.3" \
          );
        }
      }
    }
  }
  cell (unused_big) {
    cell_leakage_power : 9999;
    pin (A) {
      direction : input;
    }
  }
}
