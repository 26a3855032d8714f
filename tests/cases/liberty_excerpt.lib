/* A hand-made excerpt in the form of sky130_fd_sc_hd's Liberty, for known answers */
library ("excerpt_tt") {
    technology("cmos");
    delay_model : "table_lookup";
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
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("ex__and2_1") {
        area : 6.25;
        pin ("A") {
            capacitance : 0.0015000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0016000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&B)";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.1000000000, 0.2000000000", \
                        "0.3000000000, 0.4000000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.1500000000, 0.2500000000", \
                        "0.3500000000, 0.4500000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.0200000000, 0.1200000000", \
                        "0.0200000000, 0.1200000000");
                }
                related_pin : "A";
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.0300000000, 0.1300000000", \
                        "0.0300000000, 0.1300000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("ex__dfrtp_1") {
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            capacitance : 0.0018000000;
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                cell_fall ("del_1_2_2") {
                    values("0.3000000000, 0.4000000000", \
                        "0.5000000000, 0.6000000000");
                }
                cell_rise ("del_1_2_2") {
                    values("0.2800000000, 0.3800000000", \
                        "0.4800000000, 0.5800000000");
                }
                fall_transition ("del_1_2_2") {
                    values("0.0300000000, 0.1300000000", \
                        "0.0300000000, 0.1300000000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_2_2") {
                    values("0.0300000000, 0.1300000000", \
                        "0.0300000000, 0.1300000000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_2_2") {
                    values("0.2000000000, 0.3000000000", \
                        "0.4000000000, 0.5000000000");
                }
                fall_transition ("del_1_2_2") {
                    values("0.0300000000, 0.1300000000", \
                        "0.0300000000, 0.1300000000");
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
}
