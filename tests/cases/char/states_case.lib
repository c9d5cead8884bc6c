/* states_case.lib   Liberty case of the covered-state bench */

library (states_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (rosum_case_mux) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "(A&!S)|(B&S)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!B&!S)|(B&!S)";
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5", \
          "0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5", \
          "0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5", \
          "0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5", \
          "0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5", \
          "0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5", \
          "0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5");
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2", \
          "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2", \
          "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2", \
          "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2", \
          "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2", \
          "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2", \
          "0.2, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2");
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.4, 0.4, 0.4, 0.4, 0.4, 0.4, 0.4", \
          "0.4, 0.4, 0.4, 0.4, 0.4, 0.4, 0.4", \
          "0.4, 0.4, 0.4, 0.4, 0.4, 0.4, 0.4", \
          "0.4, 0.4, 0.4, 0.4, 0.4, 0.4, 0.4", \
          "0.4, 0.4, 0.4, 0.4, 0.4, 0.4, 0.4", \
          "0.4, 0.4, 0.4, 0.4, 0.4, 0.4, 0.4", \
          "0.4, 0.4, 0.4, 0.4, 0.4, 0.4, 0.4");
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&S";
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3");
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.15, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15", \
          "0.15, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15", \
          "0.15, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15", \
          "0.15, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15", \
          "0.15, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15", \
          "0.15, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15", \
          "0.15, 0.15, 0.15, 0.15, 0.15, 0.15, 0.15");
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25", \
          "0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25", \
          "0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25", \
          "0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25", \
          "0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25", \
          "0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25", \
          "0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 0.25");
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.12, 0.12, 0.12, 0.12, 0.12, 0.12, 0.12", \
          "0.12, 0.12, 0.12, 0.12, 0.12, 0.12, 0.12", \
          "0.12, 0.12, 0.12, 0.12, 0.12, 0.12, 0.12", \
          "0.12, 0.12, 0.12, 0.12, 0.12, 0.12, 0.12", \
          "0.12, 0.12, 0.12, 0.12, 0.12, 0.12, 0.12", \
          "0.12, 0.12, 0.12, 0.12, 0.12, 0.12, 0.12", \
          "0.12, 0.12, 0.12, 0.12, 0.12, 0.12, 0.12");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&S";
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.35, 0.35, 0.35, 0.35, 0.35, 0.35, 0.35", \
          "0.35, 0.35, 0.35, 0.35, 0.35, 0.35, 0.35", \
          "0.35, 0.35, 0.35, 0.35, 0.35, 0.35, 0.35", \
          "0.35, 0.35, 0.35, 0.35, 0.35, 0.35, 0.35", \
          "0.35, 0.35, 0.35, 0.35, 0.35, 0.35, 0.35", \
          "0.35, 0.35, 0.35, 0.35, 0.35, 0.35, 0.35", \
          "0.35, 0.35, 0.35, 0.35, 0.35, 0.35, 0.35");
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.16, 0.16, 0.16, 0.16, 0.16, 0.16, 0.16", \
          "0.16, 0.16, 0.16, 0.16, 0.16, 0.16, 0.16", \
          "0.16, 0.16, 0.16, 0.16, 0.16, 0.16, 0.16", \
          "0.16, 0.16, 0.16, 0.16, 0.16, 0.16, 0.16", \
          "0.16, 0.16, 0.16, 0.16, 0.16, 0.16, 0.16", \
          "0.16, 0.16, 0.16, 0.16, 0.16, 0.16, 0.16", \
          "0.16, 0.16, 0.16, 0.16, 0.16, 0.16, 0.16");
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3");
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.13, 0.13, 0.13, 0.13, 0.13, 0.13, 0.13", \
          "0.13, 0.13, 0.13, 0.13, 0.13, 0.13, 0.13", \
          "0.13, 0.13, 0.13, 0.13, 0.13, 0.13, 0.13", \
          "0.13, 0.13, 0.13, 0.13, 0.13, 0.13, 0.13", \
          "0.13, 0.13, 0.13, 0.13, 0.13, 0.13, 0.13", \
          "0.13, 0.13, 0.13, 0.13, 0.13, 0.13, 0.13", \
          "0.13, 0.13, 0.13, 0.13, 0.13, 0.13, 0.13");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&B";
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3");
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1");
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3");
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A&!B";
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3");
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1");
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3", \
          "0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3");
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1", \
          "0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1");
        }
      }
    }
  }
}
