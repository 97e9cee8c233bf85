library (two_cells) {
  time_unit : "1ns";
  leakage_power_unit : "1nW";
  cell ("sky130_fd_sc_hd__inv_1") {
    cell_leakage_power : 0.5;
    pin ("Y") {
      internal_power () {
        related_pin : "A";
        rise_power ("table") { values ("0.010, 0.012, 0.014"); }
        fall_power ("table") { values ("0.004, 0.006, 0.008"); }
      }
    }
  }
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    cell_leakage_power : 2.0;
    pin ("CLK") {
      internal_power () {
        rise_power ("table") { values ("0.020, 0.030", "0.040, 0.050"); }
        fall_power ("table") { values ("0.010, 0.010", "0.010, 0.010"); }
      }
    }
  }
}
