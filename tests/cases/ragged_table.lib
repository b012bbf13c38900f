/* Hand-written cell whose table has a short row */
library (ragged__tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (ragged) {
    area : 10;
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.15", \
                  "0.12");
        }
      }
    }
  }
}
