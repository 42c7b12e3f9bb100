/* The latch's setup taken against the rising edge of GATE, and the flip-flop's tables without the first
   constraint point or the bench's load, or with a garbled number */
library (bosk_typ_1p20V_25C) {
  operating_conditions (bosk_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  cell (DLAT_C2MOS_X1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "GATE";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("0.115625, 0.40405", "0.248002, 0.453027");
        }
      }
    }
  }
  cell (DFF_TGMS_X1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0966, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("0.0785156, -0.00140938", "0.243461, 0.149636");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("0.0589844, -0.O765406", "0.218366, 0.0724156");
        }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.039");
          values ("0.143997, 0.252709", "0.178379, 0.287096");
        }
      }
    }
  }
}
