library ("case_dfrtp_1") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("RESET_B") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_6x5") {
                    index_1 ("0.01, 0.1, 0.2, 0.7, 1, 1.5");
                    index_2 ("0.01, 0.5, 1, 1.25, 1.5");
                    values ( \
                    "-0.150, -0.140, -0.100, -0.060, -0.010", \
                    "-0.155, -0.145, -0.105, -0.064, -0.013", \
                    "-0.160, -0.150, -0.110, -0.068, -0.016", \
                    "-0.170, -0.160, -0.120, -0.075, -0.022", \
                    "-0.180, -0.170, -0.130, -0.082, -0.029", \
                    "-0.190, -0.180, -0.140, -0.090, -0.037");
                }
            }
        }
    }
}
