/* ----------------------------------------------------------------------------
   kit_case.lib   kit-style XOR2 timing groups with when
   ---------------------------------------------------------------------------- */

library (kit_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_xor2_1) {
    pin (X) {
      direction : "output";
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0211, 0.0853", \
            "0.0402, 0.1274" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0199, 0.0721", \
            "0.0397, 0.1179" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0250, 0.0900", \
            "0.0450, 0.1350" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0230, 0.0800", \
            "0.0430, 0.1250" \
          );
        }
      }
    }
  }
}
