/*
 * Mapping test library: the latch, with only what dfflibmap reads (pins
 * and the latch group) and no timing.
 */
library (slipcq_mapping_latch) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    pin (D) {
      direction : input;
    }
    pin (GATE) {
      direction : input;
      clock : true;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
}
