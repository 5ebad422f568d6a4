/* Made-up corner library for the corner reader tests. Table values in the
   cells are distinctive numbers that must never reach the corner JSON. */
library ("made_up_tt") {
    define (def_sim_opt, library, string) ;
    technology ("cmos") ;
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    leakage_power_unit : "1nW" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    capacitive_load_unit (1.0, "pf") ;
    default_operating_conditions : "tt_made_up" ;
    operating_conditions ("tt_made_up") {
        voltage : 1.5 ;
        process : 1.0 ;
        temperature : 27.0 ;
        tree_type : "balanced_tree" ;
    }
    operating_conditions ("other") {
        voltage : 1.2 ;
        process : 1.1 ;
        temperature : 85.0 ;
        tree_type : "worst_case_tree" ;
    }
    lu_table_template ("delay_3x2") {
        variable_1 : "input_net_transition" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1 ("1, 2, 3") ;
        index_2 ("1, 2") ;
    }
    lu_table_template ("setup_2x2") {
        variable_1 : "related_pin_transition" ;
        variable_2 : "constrained_pin_transition" ;
        index_1 ("1, 2") ;
        index_2 ("1, 2") ;
    }
    lu_table_template ("pulse_2") {
        variable_1 : "related_pin_transition" ;
        index_1 ("1, 2") ;
    }
    lu_table_template ("waveform_tmpl") {
        variable_1 : "input_net_transition" ;
        variable_2 : "normalized_voltage" ;
        index_1 ("1, 2") ;
        index_2 ("1, 2") ;
    }
    normalized_driver_waveform ("waveform_tmpl") {
        index_1 ("0.02, 0.2, 1.0") ;
        index_2 ("0, 0.25, 1") ;
        driver_waveform_name : "ramp" ;
        values ("0, 0.01, 0.04", \
                "0, 0.1, 0.4", \
                "0, 0.6, 2.0") ;
    }
    voltage_map ("VPWR", 1.5) ;
    voltage_map ("VGND", 0) ;
    voltage_map ("VPB", 1.5) ;
    input_threshold_pct_fall : 50.0 ;
    input_threshold_pct_rise : 50.0 ;
    nom_process : 1.0 ;
    nom_temperature : 27.0 ;
    nom_voltage : 1.5 ;
    output_threshold_pct_fall : 45.0 ;
    output_threshold_pct_rise : 55.0 ;
    slew_derate_from_library : 0.75 ;
    slew_lower_threshold_pct_fall : 30.0 ;
    slew_lower_threshold_pct_rise : 30.0 ;
    slew_upper_threshold_pct_fall : 70.0 ;
    slew_upper_threshold_pct_rise : 70.0 ;

    cell ("made_up_latch") {
        area : 11.11 ;
        pin ("D") {
            direction : "input" ;
            timing () {
                related_pin : "G" ;
                timing_type : "setup_falling" ;
                rise_constraint ("setup_2x2") {
                    index_1 ("0.03, 0.9") ;
                    index_2 ("0.04, 0.8") ;
                    values ("7.7771, 7.7772", \
                            "7.7773, 7.7774") ;
                }
                fall_constraint ("setup_2x2") {
                    index_1 ("0.03, 0.9") ;
                    index_2 ("0.04, 0.8") ;
                    values ("7.7775, 7.7776", \
                            "7.7777, 7.7778") ;
                }
            }
        }
        pin ("G") {
            direction : "input" ;
            clock : "true" ;
            timing () {
                related_pin : "G" ;
                timing_type : "min_pulse_width" ;
                rise_constraint ("pulse_2") {
                    index_1 ("0.05, 0.7") ;
                    values ("7.7779, 7.7780") ;
                }
            }
        }
        pin ("Q") {
            direction : "output" ;
            timing () {
                related_pin : "G" ;
                timing_sense : "positive_unate" ;
                timing_type : "rising_edge" ;
                cell_rise ("delay_3x2") {
                    index_1 ("0.02, 0.2, 1.0") ;
                    index_2 ("0.001, 0.05") ;
                    values ("8.8881, 8.8882", \
                            "8.8883, 8.8884", \
                            "8.8885, 8.8886") ;
                }
                rise_transition ("delay_3x2") {
                    index_1 ("0.02, 0.2, 1.0") ;
                    index_2 ("0.001, 0.05") ;
                    values ("8.8887, 8.8888", \
                            "8.8889, 8.8890", \
                            "8.8891, 8.8892") ;
                }
            }
            timing () {
                related_pin : "D" ;
                timing_sense : "positive_unate" ;
                when : "G" ;
                cell_fall ("delay_3x2") {
                    index_1 ("0.02, 0.2, 1.0") ;
                    index_2 ("0.001, 0.05") ;
                    values ("8.8893, 8.8894", \
                            "8.8895, 8.8896", \
                            "8.8897, 8.8898") ;
                }
            }
        }
    }
    cell ("made_up_gate") {
        area : 22.22 ;
        pin ("A") {
            direction : "input" ;
        }
        pin ("Y") {
            direction : "output" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                cell_fall ("delay_3x2") {
                    index_1 ("0.02, 0.2, 1.0") ;
                    index_2 ("0.001, 0.05") ;
                    values ("9.9991, 9.9992", \
                            "9.9993, 9.9994", \
                            "9.9995, 9.9996") ;
                }
            }
        }
    }
}
