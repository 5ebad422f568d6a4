/* Made-up pulse width tables of rc_gate_pulse for the recheck's reading tests.
   Every value differs from the others, and rc_gate_pulse.json holds the same
   indices with other values in its pass_fail lists. */
library ("rc_gate_pulse_test") {
    lu_table_template ("pulse_template_3") {
        variable_1 : "related_pin_transition" ;
        index_1 ("1, 2, 3") ;
    }
    cell ("rc_gate") {
        pin ("CLK") {
            direction : input ;
            clock : true ;
            timing () {
                related_pin : "CLK" ;
                timing_type : "min_pulse_width" ;
                rise_constraint ("pulse_template_3") {
                    index_1 ("0.01, 0.1, 0.3") ;
                    values ("0.0134, 0.1335, 0.4003") ;
                }
                fall_constraint ("pulse_template_3") {
                    index_1 ("0.01, 0.1, 0.3") ;
                    values ("0.3221, 0.3262, 0.3387") ;
                }
            }
        }
        pin ("D") {
            direction : input ;
        }
        pin ("Q") {
            direction : output ;
        }
    }
}
