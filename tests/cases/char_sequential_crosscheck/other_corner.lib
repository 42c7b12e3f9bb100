/* A Liberty at the slow corner */
library (bosk_slow_1p08V_125C) {
  operating_conditions (bosk_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
}
