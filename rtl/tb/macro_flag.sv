// Behavioural model of the macro's flag pin, for the losctl testbench
`timescale 1ns / 1ps

module macro_flag #(
    parameter real WAKE_NS     = 250.0,
    parameter real ASSERT_NS   = 50.0,
    parameter real DEASSERT_NS = 80.0,
    parameter real OFF_NS      = 2.0
) (
    input  logic       en,
    input  logic [2:0] code,
    output logic       flag
);

    // peak differential input in mV, set by the testbench
    real input_mv;

    // the flag releases about 2.75 dB below the assert level at every code
    localparam real RELEASE_RATIO = 0.7286;

    function automatic real assert_mv(input logic [2:0] value);
        case (value)
            3'd0: assert_mv = 20.0;
            3'd1: assert_mv = 25.0;
            3'd2: assert_mv = 32.0;
            3'd3: assert_mv = 40.0;
            3'd4: assert_mv = 50.0;
            3'd5: assert_mv = 75.0;
            3'd6: assert_mv = 110.0;
            default: assert_mv = 160.0;
        endcase
    endfunction

    real awake_ns;
    real off_ns;
    real pending_ns;
    logic present;

    // 1 ns steps. They sit 1 ps off the clock's 5 ps grid, so flag never moves on a clock edge.
    initial begin
        input_mv   = 0.0;
        flag       = 1'b0;
        awake_ns   = 0.0;
        off_ns     = 0.0;
        pending_ns = 0.0;
        #0.001;
        forever begin
            #1.0;
            if (en !== 1'b1) begin
                awake_ns   = 0.0;
                pending_ns = 0.0;
                off_ns     = off_ns + 1.0;
                if (off_ns >= OFF_NS)
                    flag = 1'b0;
            end else begin
                off_ns = 0.0;
                if (awake_ns < WAKE_NS) begin
                    awake_ns = awake_ns + 1.0;
                    flag     = 1'b0;
                end else begin
                    present = flag ? input_mv >= RELEASE_RATIO * assert_mv(code)
                                   : input_mv >= assert_mv(code);
                    if (present == flag) begin
                        pending_ns = 0.0;
                    end else begin
                        pending_ns = pending_ns + 1.0;
                        if (pending_ns >= (flag ? DEASSERT_NS : ASSERT_NS)) begin
                            flag       = present;
                            pending_ns = 0.0;
                        end
                    end
                end
            end
        end
    end

endmodule
