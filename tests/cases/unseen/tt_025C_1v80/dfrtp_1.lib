library ("case_dfrtp_1") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_4x4") {
                    index_1 ("0.01, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.5, 1, 1.5");
                    values ( \
                    "0.010070, 0.011050, 0.012050, 0.013050", \
                    "0.012520, 0.013500, 0.014500, 0.015500", \
                    "0.015020, 0.016000, 0.017000, 0.018000", \
                    "0.017520, 0.018500, 0.019500, 0.020500");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("constraint_4x4") {
                    index_1 ("0.01, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.5, 1, 1.5");
                    values ( \
                    "0.010070, 0.011050, 0.012050, 0.013050", \
                    "0.012520, 0.013500, 0.014500, 0.015500", \
                    "0.015020, 0.016000, 0.017000, 0.018000", \
                    "0.017520, 0.018500, 0.019500, 0.020500");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_4x4") {
                    index_1 ("0.01, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.5, 1, 1.5");
                    values ( \
                    "0.010070, 0.011050, 0.012050, 0.013050", \
                    "0.012520, 0.013500, 0.014500, 0.015500", \
                    "0.015020, 0.016000, 0.017000, 0.018000", \
                    "0.017520, 0.018500, 0.019500, 0.020500");
                }
            }
        }
    }
}
