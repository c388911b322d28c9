library (tiny) {
  leakage_power_unit : "1pW";
  cell (inv_small) {
    area : 1.0;
    cell_leakage_power : 100.0;
    leakage_power () {
      value : 90.0;
    }
  }
  cell (dff_small) {
    area : 4.0;
    cell_leakage_power : 400.0;
  }
  cell (fill_small) {
    area : 1.0;
  }
}
