/* A small made-up library for the parser tests.
   Comments may span lines. */
library (small_lib) {
    define (my_flag, cell, string) ;
    technology ("cmos") ;
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    capacitive_load_unit (1, "pf") ;
    default_max_transition : 2.5 ;
    lu_table_template (tmpl_2x3) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1, 2") ;
        index_2 ("1, 2, 3") ;
    }
    normalized_driver_waveform (tmpl_2x3) {
        index_1 ("0.1, 0.3") ;
        index_2 ("0, 0.5, 1") ;
        driver_waveform_name : "ramp" ;
        values ("0, 0.0625, 0.125", \
                "0, 0.1875, 0.375") ;
    }
    cell (cell_a) {   /* trailing comment */
        area : 3.5 ;
        my_flag : "yes" ;
        leakage_power () {
            value : 0.25 ;
            when : "!A" ;
        }
        pin (Z) {
            direction : output ;
            function : "(A&B)" ;
            timing () {
                related_pin : "A" ;
                cell_rise (tmpl_2x3) {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.01, \
0.1") ;
                    values ("0.1, 0.2, 0.3", \
                            "0.4, 0.5, 0.6") ;
                }
            }
        }
        statetable ("A B", "Q") {
            table : "L L : - : L, H H : - : H" ;
        }
    }
}
