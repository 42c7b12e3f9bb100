/* A Liberty that ends inside a group */
library (bosk_typ_1p20V_25C) {
  operating_conditions (bosk_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
