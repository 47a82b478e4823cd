library (case) {
  cell (flop) {
    pin (CLK) {
      direction : "input";
      internal_power () {
        when : "D";
        rise_power (scalar) { values ("1"); }
      }
      internal_power () {
        when : "!D & Q";
        rise_power (scalar) { values ("2"); }
      }
      internal_power () {
        rise_power (scalar) { values ("3"); }
      }
    }
    pin (D) {
      direction : "input";
      internal_power () {
        rise_power (scalar) { values ("4"); }
      }
    }
    pin (Q) {
      direction : "output";
      internal_power () {
        related_pin : "CLK";
        when : "D";
        rise_power (scalar) { values ("5"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) { values ("6"); }
      }
    }
  }
}
