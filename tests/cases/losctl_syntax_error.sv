// losctl with a missing semicolon, which iverilog must refuse
module losctl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [2:0] code,
    input  logic [3:0] debounce,
    input  logic       flag,
    output logic       en,
    output logic [2:0] code_out,
    output logic       valid,
    output logic       sd
);
    assign en = enable
    assign code_out = code;
    assign valid = 1'b0;
    assign sd = 1'b0;
endmodule
