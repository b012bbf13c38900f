/* Hand-written library with units and no cell group */
library (empty__tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
}
