// losctl drives the macro's en and code pins from its register inputs and qualifies the macro's
// flag. Whenever en falls it stays low for at least 32 cycles, and a new code reaches code_out
// only inside such a gap, so the macro always re-acquires through its wake path; valid rises
// 128 cycles after en and falls in the same cycle as en. flag is synchronised by two flops, and
// sd follows it once it has held a new value for debounce + 1 cycles, holds while valid is low
// and is loaded straight from the synchronised flag in the cycle in which valid rises.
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

    // cycles since en fell, saturating at 31; a code load restarts it at 16, so code_out
    // settles for 16 cycles before en can rise again
    logic [4:0] off_count;
    logic [6:0] wake_count;

    logic code_pending;
    logic code_load;
    logic off_done;
    logic drop;
    logic valid_rise;

    assign code_pending = code != code_out;
    assign code_load    = !en && code_pending && off_count >= 5'd15;
    assign off_done     = off_count == 5'd31;
    assign drop         = en && (!enable || code_pending);
    assign valid_rise   = en && !drop && !valid && wake_count == 7'd127;

    // en, code_out and valid
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en         <= 1'b0;
            code_out   <= 3'd0;
            valid      <= 1'b0;
            off_count  <= 5'd0;
            wake_count <= 7'd0;
        end else if (en) begin
            if (drop) begin
                en         <= 1'b0;
                valid      <= 1'b0;
                off_count  <= 5'd0;
                wake_count <= 7'd0;
            end else if (!valid) begin
                wake_count <= wake_count + 7'd1;
                valid      <= valid_rise;
            end
        end else begin
            if (code_load) begin
                code_out  <= code;
                off_count <= 5'd16;
            end else if (!off_done) begin
                off_count <= off_count + 5'd1;
            end

            if (enable && !code_pending && off_done)
                en <= 1'b1;
        end
    end

    // flag synchroniser
    logic flag_meta;
    logic flag_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            flag_meta <= 1'b0;
            flag_sync <= 1'b0;
        end else begin
            flag_meta <= flag;
            flag_sync <= flag_meta;
        end
    end

    // debounce
    logic [3:0] hold_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sd         <= 1'b0;
            hold_count <= 4'd0;
        end else if (valid_rise) begin
            sd         <= flag_sync;
            hold_count <= 4'd0;
        end else if (!valid || flag_sync == sd) begin
            hold_count <= 4'd0;
        end else if (hold_count >= debounce) begin
            sd         <= flag_sync;
            hold_count <= 4'd0;
        end else begin
            hold_count <= hold_count + 4'd1;
        end
    end

endmodule
