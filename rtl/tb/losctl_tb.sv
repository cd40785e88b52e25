// Self-checking testbench of losctl with the macro's flag model at a short and a long setting
`timescale 1ns / 1ps

module losctl_bench #(
    parameter      NAME        = "short",
    parameter real WAKE_NS     = 250.0,
    parameter real ASSERT_NS   = 50.0,
    parameter real DEASSERT_NS = 50.0,
    parameter real OFF_NS      = 2.0,
    parameter int  SEED        = 1
) (
    output int   failures,
    output logic done
);

    localparam real PERIOD_NS = 6.43;

    // checks
    localparam int VALID_TIME = 0;
    localparam int VALID_EN   = 1;
    localparam int CODE_GAP   = 2;
    localparam int SD_HOLD    = 3;
    localparam int SD_LOAD    = 4;
    localparam int DEBOUNCE   = 5;
    localparam int PRESENT    = 6;
    localparam int CROSSING   = 7;
    localparam int SETTLED    = 8;
    localparam int GLITCH     = 9;
    localparam int SEQUENCE   = 10;
    localparam int UNKNOWN    = 11;
    localparam int CHECKS     = 12;

    function automatic string label(input int check);
        case (check)
            VALID_TIME: label = "valid_timing";
            VALID_EN:   label = "valid_with_en";
            CODE_GAP:   label = "code_gap";
            SD_HOLD:    label = "sd_hold";
            SD_LOAD:    label = "sd_load";
            DEBOUNCE:   label = "debounce";
            PRESENT:    label = "code_change_present";
            CROSSING:   label = "code_change_crossing";
            SETTLED:    label = "settled_at_valid";
            GLITCH:     label = "glitch";
            SEQUENCE:   label = "sequence";
            default:    label = "unknown_output";
        endcase
    endfunction

    int counts [CHECKS];

    task automatic fail(input int check, input string text);
        counts[check]++;
        failures++;
        if (counts[check] <= 5)
            $display("FAIL %s %s: %s, at %0.1f ns", NAME, label(check), text, $realtime);
    endtask

    // clock, 155.52 MHz
    logic clk = 1'b0;
    always #(PERIOD_NS / 2.0) clk = !clk;

    // block and macro
    logic       rst_n;
    logic       enable;
    logic [2:0] code;
    logic [3:0] debounce;
    logic       en;
    logic [2:0] code_out;
    logic       valid;
    logic       sd;
    logic       flag;
    logic       macro_flag_out;
    logic       forcing;
    logic       forced_flag;

    assign flag = forcing ? forced_flag : macro_flag_out;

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

    macro_flag #(
        .WAKE_NS     (WAKE_NS),
        .ASSERT_NS   (ASSERT_NS),
        .DEASSERT_NS (DEASSERT_NS),
        .OFF_NS      (OFF_NS)
    ) macro (
        .en   (en),
        .code (code_out),
        .flag (macro_flag_out)
    );

    // reference synchroniser, sampling flag as the block does
    logic sync_meta;
    logic sync_flag;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_meta <= 1'b0;
            sync_flag <= 1'b0;
        end else begin
            sync_meta <= flag;
            sync_flag <= sync_meta;
        end
    end

    // Monitor, 1 ns after each clock edge. Inputs change only at falling edges, so debounce
    // here is the value that the block saw at the edge.
    int       cycle;
    int       en_rise_cycle;
    int       en_fall_cycle;
    int       run;
    int       run_was;
    logic     en_was;
    logic     valid_was;
    logic     sd_was;
    logic     sync_was;
    logic [2:0] code_was;
    bit       late_reported;
    bit       present_case;

    always begin
        @(posedge clk);
        #1.0;
        if (rst_n !== 1'b1) begin
            cycle         = 0;
            en_rise_cycle = -1000;
            en_fall_cycle = 0;
            run           = 0;
            late_reported = 0;
        end else begin
            cycle++;

            if ((^{en, code_out, valid, sd}) === 1'bx)
                fail(UNKNOWN, $sformatf("en %b code_out %b valid %b sd %b", en, code_out, valid, sd));

            // en gaps and code_out
            if (en && !en_was) begin
                if (cycle - en_fall_cycle < 32)
                    fail(CODE_GAP, $sformatf("en low for only %0d cycles", cycle - en_fall_cycle));
                en_rise_cycle = cycle;
                late_reported = 0;
            end
            if (!en && en_was)
                en_fall_cycle = cycle;
            if (code_out !== code_was && (en || en_was))
                fail(CODE_GAP, $sformatf("code_out moved from %0d to %0d with en high", code_was, code_out));

            // valid against en
            if (valid && !en)
                fail(VALID_EN, "valid high with en low");
            if (valid_was && !valid && en)
                fail(VALID_EN, "valid fell with en still high");
            if (valid && !valid_was) begin
                if (cycle - en_rise_cycle != 128)
                    fail(VALID_TIME, $sformatf("valid rose %0d cycles after en", cycle - en_rise_cycle));
                if ((cycle - en_rise_cycle) * PERIOD_NS > 1000.0)
                    fail(VALID_TIME, $sformatf("valid rose %0.1f ns after en",
                                               (cycle - en_rise_cycle) * PERIOD_NS));
            end
            if (en && !valid && cycle - en_rise_cycle > 128 && !late_reported) begin
                fail(VALID_TIME, "valid still low 129 cycles after en");
                late_reported = 1;
            end

            // sd: held while valid is low, loaded as valid rises, debounced while valid is high
            if (!valid_was) begin
                if (valid && sd !== sync_was)
                    fail(SD_LOAD, $sformatf("sd %b as valid rose, synchronised flag %b", sd, sync_was));
                if (!valid && sd !== sd_was)
                    fail(SD_HOLD, $sformatf("sd moved to %b with valid low", sd));
            end else if ((sd !== sd_was) != (run_was >= debounce + 1)) begin
                fail(DEBOUNCE, $sformatf("sd %b after %0d cycles of a new flag, debounce %0d",
                                         sd, run_was, debounce));
            end

            if (present_case && valid && !sd)
                fail(PRESENT, "sd low with valid high through a code change with the input present");

            // cycles for which the synchronised flag has differed from sd with valid high
            if (valid && sync_flag !== sd)
                run = (valid_was && sd === sd_was) ? run_was + 1 : 1;
            else
                run = 0;
        end

        en_was    = en;
        valid_was = valid;
        sd_was    = sd;
        sync_was  = sync_flag;
        code_was  = code_out;
        run_was   = run;
    end

    // stimulus helpers, all at falling edges
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic wait_valid(input logic level, input int limit, input string what);
        int waited;
        waited = 0;
        while (valid !== level && waited < limit) begin
            @(negedge clk);
            waited++;
        end
        if (valid !== level)
            fail(SEQUENCE, $sformatf("%s: valid not %b within %0d cycles", what, level, limit));
    endtask

    task automatic expect_sd(input int check, input logic level, input string what);
        if (sd !== level)
            fail(check, $sformatf("%s: sd %b, expected %b", what, sd, level));
    endtask

    // a code change while running, from the falling edge before the change to valid again
    task automatic change_code(input logic [2:0] value, input int check, input logic level,
                               input string what);
        code = value;
        wait_valid(1'b0, 2, what);
        expect_sd(check, check == CROSSING ? !level : level, what);
        wait_valid(1'b1, 200, what);
        expect_sd(check, level, what);
        if (code_out !== value)
            fail(SEQUENCE, $sformatf("%s: code_out %0d, expected %0d", what, code_out, value));
    endtask

    // a flag pulse of the given length against sd at level; returns the cycle at which sd moved
    // and the cycle at which it came back, or -1
    task automatic pulse(input logic level, input int length, input int window,
                         output int moved, output int back);
        moved = -1;
        back  = -1;
        forced_flag = !level;
        for (int k = 1; k <= window; k++) begin
            @(negedge clk);
            if (k == length)
                forced_flag = level;
            if (moved < 0 && sd !== level)
                moved = k;
            if (moved >= 0 && back < 0 && sd === level)
                back = k;
        end
    endtask

    // glitches of debounce cycles never reach sd; debounce + 1 cycles reach it after exactly
    // the two synchroniser flops and debounce + 1 cycles
    task automatic glitch_case(input int setting);
        int moved;
        int back;
        debounce = setting[3:0];
        forcing  = 1'b1;
        for (int polarity = 0; polarity < 2; polarity++) begin
            logic level;
            level = polarity[0];
            forced_flag = level;
            cycles(setting + 8);
            expect_sd(GLITCH, level, $sformatf("debounce %0d before the glitches", setting));

            if (setting > 0) begin
                pulse(level, setting, 2 * setting + 10, moved, back);
                if (moved >= 0)
                    fail(GLITCH, $sformatf("a %0d-cycle glitch reached sd at debounce %0d",
                                           setting, setting));
            end

            pulse(level, setting + 1, 2 * setting + 12, moved, back);
            if (moved != setting + 3)
                fail(GLITCH, $sformatf("a %0d-cycle pulse reached sd after %0d cycles, debounce %0d",
                                       setting + 1, moved, setting));
            if (back - moved != setting + 1)
                fail(GLITCH, $sformatf("sd pulse of %0d cycles for a %0d-cycle flag pulse",
                                       back - moved, setting + 1));
        end
        forcing = 1'b0;
    endtask

    function automatic real level_mv(input int index);
        case (index)
            0: level_mv = 0.0;
            1: level_mv = 30.0;
            2: level_mv = 45.0;
            3: level_mv = 60.0;
            4: level_mv = 100.0;
            default: level_mv = 200.0;
        endcase
    endfunction

    // random enables, codes, input levels, debounce settings and flag glitches, fixed seed
    int seed;

    task automatic random_run(input int steps);
        int action;
        int length;
        seed = SEED;
        for (int step = 0; step < steps; step++) begin
            action = $unsigned($random(seed)) % 5;
            case (action)
                0: code = $unsigned($random(seed)) % 8;
                1: begin
                    enable = 1'b0;
                    cycles(1 + $unsigned($random(seed)) % 80);
                    enable = 1'b1;
                end
                2: macro.input_mv = level_mv($unsigned($random(seed)) % 6);
                3: debounce = $unsigned($random(seed)) % 16;
                default: begin
                    forcing = 1'b1;
                    repeat (1 + $unsigned($random(seed)) % 12) begin
                        forced_flag = $random(seed);
                        cycles(1 + $unsigned($random(seed)) % 20);
                    end
                    forcing = 1'b0;
                end
            endcase
            length = $unsigned($random(seed)) % 300;
            cycles(length);
        end
    endtask

    // the run
    initial begin
        failures    = 0;
        done        = 1'b0;
        rst_n       = 1'b0;
        enable      = 1'b0;
        code        = 3'd4;
        debounce    = 4'd1;
        forcing     = 1'b0;
        forced_flag = 1'b0;
        present_case = 0;
        foreach (counts[check])
            counts[check] = 0;
        cycles(4);
        rst_n = 1'b1;
        cycles(40);

        // wake at code 4 with 100 mV; the flag must have settled when valid rises
        macro.input_mv = 100.0;
        enable = 1'b1;
        wait_valid(1'b1, 200, "wake at code 4");
        expect_sd(SETTLED, 1'b1, "wake at code 4, 100 mV");
        cycles(20);

        // code changes with the input present, as in the description (4 to 5 at debounce 1)
        present_case = 1;
        change_code(3'd5, PRESENT, 1'b1, "code 4 to 5, 100 mV, debounce 1");
        cycles(100);
        debounce = 4'd0;
        change_code(3'd4, PRESENT, 1'b1, "code 5 to 4, 100 mV, debounce 0");
        cycles(100);
        debounce = 4'd15;
        change_code(3'd2, PRESENT, 1'b1, "code 4 to 2, 100 mV, debounce 15");
        cycles(100);
        present_case = 0;
        expect_sd(PRESENT, 1'b1, "after the code changes with the input present");

        // code changes that cross the input level, both ways
        debounce = 4'd1;
        change_code(3'd7, CROSSING, 1'b0, "code 2 to 7, 100 mV");
        cycles(100);
        change_code(3'd5, CROSSING, 1'b1, "code 7 to 5, 100 mV");
        cycles(100);

        // two code changes inside one gap
        code = 3'd6;
        cycles(5);
        code = 3'd1;
        cycles(20);
        code = 3'd3;
        wait_valid(1'b1, 300, "codes 6, 1 and 3 in one gap");
        if (code_out !== 3'd3)
            fail(SEQUENCE, $sformatf("code_out %0d after codes 6, 1 and 3 in one gap", code_out));
        cycles(50);

        // power-down: sd holds, a new code just reaches code_out
        enable = 1'b0;
        wait_valid(1'b0, 2, "enable low");
        cycles(80);
        expect_sd(SD_HOLD, 1'b1, "power-down with sd high");
        code = 3'd6;
        cycles(40);
        if (code_out !== 3'd6)
            fail(SEQUENCE, $sformatf("code_out %0d after code 6 in power-down", code_out));
        enable = 1'b1;
        wait_valid(1'b1, 200, "wake at code 6");
        expect_sd(SETTLED, 1'b0, "wake at code 6, 100 mV");
        cycles(20);

        // a power-down of three cycles still holds en low for 32
        change_code(3'd4, CROSSING, 1'b1, "code 6 to 4, 100 mV");
        cycles(20);
        enable = 1'b0;
        cycles(3);
        enable = 1'b1;
        wait_valid(1'b0, 2, "short power-down");
        wait_valid(1'b1, 200, "after a short power-down");
        expect_sd(SETTLED, 1'b1, "after a short power-down, 100 mV");

        // loss of signal and its return while running
        macro.input_mv = 0.0;
        cycles((DEASSERT_NS + 20.0) / PERIOD_NS + 6);
        expect_sd(SEQUENCE, 1'b0, "input removed");
        macro.input_mv = 100.0;
        cycles((ASSERT_NS + 20.0) / PERIOD_NS + 6);
        expect_sd(SEQUENCE, 1'b1, "input back");

        // debounce
        glitch_case(0);
        glitch_case(1);
        glitch_case(7);
        glitch_case(15);

        random_run(200);

        for (int check = 0; check < CHECKS; check++)
            $display("%-6s %-22s %0d failed", NAME, label(check), counts[check]);
        done = 1'b1;
    end

endmodule

module losctl_tb;

    int   short_failures;
    int   long_failures;
    logic short_done;
    logic long_done;

    // the macro's fast flag, and the slow corner's (valid flag by about 700 ns)
    losctl_bench #(
        .NAME        ("short"),
        .WAKE_NS     (250.0),
        .ASSERT_NS   (50.0),
        .DEASSERT_NS (50.0),
        .OFF_NS      (2.0),
        .SEED        (11)
    ) short_run (
        .failures (short_failures),
        .done     (short_done)
    );

    losctl_bench #(
        .NAME        ("long"),
        .WAKE_NS     (450.0),
        .ASSERT_NS   (250.0),
        .DEASSERT_NS (500.0),
        .OFF_NS      (20.0),
        .SEED        (23)
    ) long_run (
        .failures (long_failures),
        .done     (long_done)
    );

    initial begin
        wait (short_done === 1'b1 && long_done === 1'b1);
        $display("failures = %0d", short_failures + long_failures);
        $finish(0);
    end

    // the run takes about 0.26 ms of simulated time
    initial begin
        #5ms;
        $fatal(1, "the testbench did not finish");
    end

endmodule
