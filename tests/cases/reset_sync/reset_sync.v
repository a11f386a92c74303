module reset_sync (
    input  wire clk,
    input  wire rst_n,
    input  wire serial_in,
    input  wire hold_n,
    output wire serial_out,
    output wire rst_sync_n,
    output reg  held
);

    reg       stage;
    reg       synced;
    reg [3:0] shift;

    // reset synchroniser
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            stage <= 1'b0;
        else
            stage <= 1'b1;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            synced <= 1'b0;
        else
            synced <= stage;

    // shift register
    always @(posedge clk or negedge synced)
        if (!synced)
            shift <= 4'b0;
        else
            shift <= {shift[2:0], serial_in};

    // capture latch, open while hold_n is low; left out for a library without a latch
`ifndef NO_LATCH
    always @*
        if (!synced)
            held = 1'b0;
        else if (!hold_n)
            held = shift[3];
`else
    always @*
        held = 1'b0;
`endif

    assign serial_out = shift[3];
    assign rst_sync_n = synced;

endmodule
