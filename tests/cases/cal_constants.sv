module cal_constants;
    localparam logic [7:0]  POWER_ON_CODE = 8'd128;
    localparam logic [13:0] FIRST_SETTLE  = 14'd4096;
    localparam logic [13:0] SETTLE        = 14'd512;
    localparam logic [13:0] FIRST_TIMEOUT = 14'd6000;
    localparam int          PLAIN = 77;
    // localparam logic [13:0] TIMEOUT = 14'd9;
endmodule
