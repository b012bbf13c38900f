/* Hand-written cell without metastability attributes */
library (plain_latch__tt) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (plain_latch) {
    area : 12.5;
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 1.5;
    }
    pin (D) {
      direction : input;
      capacitance : 1.25;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("20, 200");
          index_2 ("1, 10");
          values ("100, 150", \
                  "130, 210");
        }
      }
    }
  }
}
