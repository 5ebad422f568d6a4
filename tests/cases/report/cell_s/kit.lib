/* Made-up kit for the scan cell report tests. The values are invented, every
   corner of a table differs, and the hold tables index the constrained slew
   first, so a swapped axis shows in the hold comparison. */
library (scan_kit) {
    time_unit : "1ns" ;
    lu_table_template (vio_2_2) {
        variable_1 : "related_pin_transition" ;
        variable_2 : "constrained_pin_transition" ;
        index_1 ("1, 2") ;
        index_2 ("1, 2") ;
    }
    lu_table_template (vio_constrained_first) {
        variable_1 : "constrained_pin_transition" ;
        variable_2 : "related_pin_transition" ;
        index_1 ("1, 2") ;
        index_2 ("1, 2") ;
    }
    cell (cell_s) {
        pin (D) {
            direction : input ;
            timing () {
                related_pin : "CLK" ;
                timing_type : setup_rising ;
                rise_constraint (vio_2_2) {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.01, 0.5") ;
                    values ("0.135, 0.235", \
                            "0.161, 0.278") ;
                }
                fall_constraint (vio_2_2) {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.01, 0.5") ;
                    values ("0.130, 0.241", \
                            "0.166, 0.270") ;
                }
            }
            timing () {
                related_pin : "CLK" ;
                timing_type : hold_rising ;
                rise_constraint (vio_constrained_first) {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.01, 0.5") ;
                    values ("-0.050, -0.075", \
                            "-0.030, -0.045") ;
                }
                fall_constraint (vio_constrained_first) {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.01, 0.5") ;
                    values ("-0.052, -0.070", \
                            "-0.027, -0.048") ;
                }
            }
        }
        pin (SCD) {
            direction : input ;
            timing () {
                related_pin : "CLK" ;
                timing_type : setup_rising ;
                rise_constraint (vio_2_2) {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.01, 0.5") ;
                    values ("0.120, 0.220", \
                            "0.140, 0.248") ;
                }
                fall_constraint (vio_2_2) {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.01, 0.5") ;
                    values ("0.125, 0.215", \
                            "0.137, 0.255") ;
                }
            }
            timing () {
                related_pin : "CLK" ;
                timing_type : hold_rising ;
                rise_constraint (vio_constrained_first) {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.01, 0.5") ;
                    values ("-0.025, -0.044", \
                            "-0.005, -0.015") ;
                }
                fall_constraint (vio_constrained_first) {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.01, 0.5") ;
                    values ("-0.022, -0.042", \
                            "-0.008, -0.012") ;
                }
            }
        }
        pin (SCE) {
            direction : input ;
            timing () {
                related_pin : "CLK" ;
                timing_type : setup_rising ;
                rise_constraint (vio_2_2) {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.01, 0.5") ;
                    values ("0.150, 0.250", \
                            "0.170, 0.280") ;
                }
                fall_constraint (vio_2_2) {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.01, 0.5") ;
                    values ("0.160, 0.240", \
                            "0.165, 0.290") ;
                }
            }
            timing () {
                related_pin : "CLK" ;
                timing_type : hold_rising ;
                rise_constraint (vio_constrained_first) {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.01, 0.5") ;
                    values ("-0.040, -0.060", \
                            "-0.020, -0.035") ;
                }
                fall_constraint (vio_constrained_first) {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.01, 0.5") ;
                    values ("-0.046, -0.058", \
                            "-0.018, -0.038") ;
                }
            }
        }
        pin (CLK) {
            direction : input ;
            clock : true ;
        }
    }
}
