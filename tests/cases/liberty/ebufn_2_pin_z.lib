        pin ("Z") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00175;
            rise_capacitance : 0.0017;
            fall_capacitance : 0.0018;
            function : "A";
            three_state : "TE_B";
            max_capacitance : 0.15;
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("delay_4x4") {
                }
                rise_transition ("delay_4x4") {
                }
                cell_fall ("delay_4x4") {
                }
                fall_transition ("delay_4x4") {
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_type : "three_state_enable";
                timing_sense : "negative_unate";
                cell_rise ("delay_4x4") {
                }
                rise_transition ("delay_4x4") {
                }
                cell_fall ("delay_4x4") {
                }
                fall_transition ("delay_4x4") {
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_type : "three_state_disable";
                timing_sense : "positive_unate";
                cell_rise ("delay_4x4") {
                }
                rise_transition ("scalar") { values ("0"); }
                cell_fall ("delay_4x4") {
                }
                fall_transition ("scalar") { values ("0"); }
            }
        }
