// Reset test of losctl: outputs known from reset onwards, with flag driven, floating or unknown
`timescale 1ns / 1ps

module losctl_reset_tb;

    localparam real PERIOD_NS = 6.43;

    logic clk = 1'b0;
    always #(PERIOD_NS / 2.0) clk = !clk;

    logic       rst_n;
    logic       enable;
    logic [2:0] code;
    logic [3:0] debounce;
    logic       flag_level;
    logic       flag_driven;
    wire        flag;
    logic       en;
    logic [2:0] code_out;
    logic       valid;
    logic       sd;

    // flag_driven low leaves flag floating, as the analog side can
    assign flag = flag_driven ? flag_level : 1'bz;

    losctl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .enable   (enable),
        .code     (code),
        .debounce (debounce),
        .flag     (flag),
        .en       (en),
        .code_out (code_out),
        .valid    (valid),
        .sd       (sd)
    );

    // output bits seen unknown at least once in the current case
    logic [5:0] seen;
    int unknown_outputs;

    function automatic logic unknown(input logic bit_value);
        unknown = bit_value !== 1'b0 && bit_value !== 1'b1;
    endfunction

    task automatic sample();
        seen = seen | {unknown(en), unknown(code_out[2]), unknown(code_out[1]),
                       unknown(code_out[0]), unknown(valid), unknown(sd)};
    endtask

    task automatic close_case(input string what);
        int count;
        count = $countones(seen);
        if (count > 0)
            $display("unknown outputs with %s: en, code_out, valid, sd %b", what, seen);
        unknown_outputs += count;
        seen = 6'b0;
    endtask

    // Reset asserted with every input driven, released, then 300 cycles sampled at each falling
    // edge; valid rises near cycle 160. A floating or unknown flag is driven to 1 after 100
    // cycles, as the macro's flag settles long before valid.
    task automatic reset_case(input logic driven, input logic level, input string what);
        flag_driven = driven;
        flag_level  = level;
        rst_n = 1'b0;
        #1.0;
        sample();
        repeat (8) begin
            @(negedge clk);
            sample();
        end
        rst_n = 1'b1;
        for (int cycle = 0; cycle < 300; cycle++) begin
            @(negedge clk);
            sample();
            if (cycle == 100 && (!driven || level === 1'bx)) begin
                flag_driven = 1'b1;
                flag_level  = 1'b1;
            end
        end
        close_case(what);
    endtask

    initial begin
        unknown_outputs = 0;
        seen        = 6'b0;
        rst_n       = 1'bx;
        enable      = 1'b1;
        code        = 3'd5;
        debounce    = 4'd3;
        flag_driven = 1'b0;
        flag_level  = 1'b0;
        #2.0;

        reset_case(1'b1, 1'b0, "flag low");
        reset_case(1'b1, 1'b1, "flag high");
        reset_case(1'b0, 1'b0, "flag floating");
        reset_case(1'b1, 1'bx, "flag unknown");

        // reset in the middle of a run, flag unknown, judged 1 ns later with no clock edge
        flag_level = 1'bx;
        @(posedge clk);
        #1.0;
        rst_n = 1'b0;
        #1.0;
        sample();
        close_case("reset while running");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
