/* A Liberty at the typical corner without the latch or the flip-flop */
library (bosk_typ_1p20V_25C) {
  operating_conditions (bosk_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
}
