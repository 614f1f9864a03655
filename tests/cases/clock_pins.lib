/* clock_pins.lib   Two flip-flops and an inverter for the Liberty reader */
library (clock_pins) {
  capacitive_load_unit (1,ff);
  cell (FLOPA) {
    pin (D) {
      direction : input;
      capacitance : 0.5;
    }
    pin (CLK) {
      clock : true;
      direction : input;
      capacitance : 0.25;
    }
  }
  cell (INV) {
    pin (A) {
      direction : input;
      capacitance : 0.3;
    }
  }
  cell (FLOPB) {
    pin (CK) {
      direction : input;
      capacitance : 0.75;
      clock : true;
    }
    pin (Q) {
      direction : output;
    }
  }
}
