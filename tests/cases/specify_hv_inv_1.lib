/* Made-up 3 x 3 test library, edited by the fault tests of tests/test_verilog.py */
library (irstack_hv_specify_faults) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.04, 0.3, 1.2");
    index_2 ("0.002, 0.015, 0.05");
  }
  cell (hv_inv_1) {
    area : 7.2576;
    pin (A) { direction : input; capacitance : 0.00238; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("0.05, 0.4, 1.6");
          index_2 ("0.003, 0.02, 0.07");
          values ( \
            "0.01277, 0.04195, 0.1236", \
            "0.03267, 0.06679, 0.1555", \
            "0.095, 0.1368, 0.2364" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.05, 0.4, 1.6");
          index_2 ("0.003, 0.02, 0.07");
          values ( \
            "0.01167, 0.0362, 0.1052", \
            "0.02848, 0.05685, 0.1313", \
            "0.08156, 0.1159, 0.1987" \
          );
        }
      }
    }
  }
}
