/* Hand-made cells under sky130_fd_sc_hd's names, each table a single point, for the XSPICE view's known answers */
library ("cells_tt") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    lu_table_template ("one_point") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1");
        index_2("1");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            capacitance : 0.0023000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_rise ("one_point") {
                    index_1("0.1000000000");
                    index_2("0.0100000000");
                    values("0.0500000000");
                }
                cell_fall ("one_point") {
                    index_1("0.1000000000");
                    index_2("0.0100000000");
                    values("0.0400000000");
                }
                rise_transition ("one_point") {
                    index_1("0.1000000000");
                    index_2("0.0100000000");
                    values("0.0300000000");
                }
                fall_transition ("one_point") {
                    index_1("0.1000000000");
                    index_2("0.0100000000");
                    values("0.0200000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfrtn_1") {
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "!CLK_N";
            next_state : "D";
        }
        pin ("CLK_N") {
            capacitance : 0.0018000000;
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0019000000;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                cell_rise ("one_point") {
                    index_1("0.1000000000");
                    index_2("0.0100000000");
                    values("0.3000000000");
                }
                cell_fall ("one_point") {
                    index_1("0.1000000000");
                    index_2("0.0100000000");
                    values("0.3500000000");
                }
                rise_transition ("one_point") {
                    index_1("0.1000000000");
                    index_2("0.0100000000");
                    values("0.0400000000");
                }
                fall_transition ("one_point") {
                    index_1("0.1000000000");
                    index_2("0.0100000000");
                    values("0.0300000000");
                }
                related_pin : "CLK_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
            timing () {
                cell_fall ("one_point") {
                    index_1("0.1000000000");
                    index_2("0.0100000000");
                    values("0.4000000000");
                }
                fall_transition ("one_point") {
                    index_1("0.1000000000");
                    index_2("0.0100000000");
                    values("0.0300000000");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0035000000;
            direction : "input";
        }
    }
    cell ("sky130_fd_sc_hd__buf_2") {
        pin ("A") {
            capacitance : 0.0017000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                cell_rise ("one_point") {
                    index_1("0.1000000000");
                    index_2("0.0100000000");
                    values("0.1000000000");
                }
                cell_fall ("one_point") {
                    index_1("0.1000000000");
                    index_2("0.0100000000");
                    values("0.1200000000");
                }
                rise_transition ("one_point") {
                    index_1("0.1000000000");
                    index_2("0.0100000000");
                    values("0.0600000000");
                }
                fall_transition ("one_point") {
                    index_1("0.1000000000");
                    index_2("0.0100000000");
                    values("0.0600000000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_4") {
        pin ("A") {
            capacitance : 0.0024000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                cell_rise ("one_point") {
                    index_1("0.1000000000");
                    index_2("0.0100000000");
                    values("0.2000000000");
                }
                cell_fall ("one_point") {
                    index_1("0.1000000000");
                    index_2("0.0100000000");
                    values("0.1100000000");
                }
                rise_transition ("one_point") {
                    index_1("0.1000000000");
                    index_2("0.0100000000");
                    values("0.1200000000");
                }
                fall_transition ("one_point") {
                    index_1("0.1000000000");
                    index_2("0.0100000000");
                    values("0.0600000000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        pin ("HI") {
            direction : "output";
            function : "1";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
        }
    }
}
