/* Test input: the function of sg13g2_sdfbbp_1 with made-up pin capacitances and no tables,
   enough for Yosys's dfflibmap and techmap. It is no characterised library. */
library (scan_case__typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  cell (sg13g2_sdfbbp_1) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(SCE*SCD)+(!SCE*D)";
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : H;
      clear_preset_var2 : L;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
    }
    pin (SCD) {
      direction : input;
      capacitance : 0.002;
    }
    pin (SCE) {
      direction : input;
      capacitance : 0.003;
    }
    pin (SET_B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
  }
}
