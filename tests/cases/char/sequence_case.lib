/* ----------------------------------------------------------------------------
   sequence_case.lib   AND2 energies for the sequence sum by hand
   ---------------------------------------------------------------------------- */

/* The datasheet point lies halfway along the slew index and a quarter of the
   way along the load index, so a swapped index gives another sum. */

library (sequence_case) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0366, 0.1566");
    index_2 ("0.0134, 0.0534");
  }
  power_lut_template (energy_2) {
    variable_1 : input_transition_time;
    index_1 ("0.0366, 0.1566");
  }
  cell (rosum_case_and) {
    area : 1.0;
    cell_leakage_power : 250;
    leakage_power () {
      value : 100;
      when : "!A&!B";
    }
    leakage_power () {
      value : 200;
      when : "A&!B";
    }
    leakage_power () {
      value : 300;
      when : "!A&B";
    }
    leakage_power () {
      value : 400;
      when : "A&B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      internal_power () {
        when : "!B";
        rise_power (energy_2) {
          index_1 ("0.0366, 0.1566");
          values ("-0.002, 0");
        }
        fall_power (energy_2) {
          index_1 ("0.0366, 0.1566");
          values ("0.001, 0.003");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
      internal_power () {
        when : "!A";
        rise_power (energy_2) {
          index_1 ("0.0366, 0.1566");
          values ("-0.003, -0.001");
        }
        fall_power (energy_2) {
          index_1 ("0.0366, 0.1566");
          values ("0.002, 0.004");
        }
      }
    }
    pin (X) {
      direction : output;
      function : "(A&B)";
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_2x2) {
          index_1 ("0.0366, 0.1566");
          index_2 ("0.0134, 0.0534");
          values ( \
            "0.002, 0.004", \
            "0.006, 0.008" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.0366, 0.1566");
          index_2 ("0.0134, 0.0534");
          values ( \
            "0.001, 0.002", \
            "0.003, 0.004" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_2x2) {
          index_1 ("0.0366, 0.1566");
          index_2 ("0.0134, 0.0534");
          values ( \
            "0.003, 0.005", \
            "0.007, 0.009" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.0366, 0.1566");
          index_2 ("0.0134, 0.0534");
          values ( \
            "0.002, 0.003", \
            "0.004, 0.005" \
          );
        }
      }
    }
  }
}
