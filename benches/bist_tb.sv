// ---------------------------------------------------------------------------
// bist_tb.sv               March C- controller on the macro model
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module bist_tb;

    // -----------------------------------------------------------------------
    // Settings
    // -----------------------------------------------------------------------

    localparam real PERIOD_NS   = 20.0;
    localparam int  CYCLE_LIMIT = 330;
    localparam int  OPERATIONS  = 160;

    // Launch delays are kept this far inside the window that the flow's
    // output delays allow
    localparam real MARGIN_NS   = 0.25;

    localparam int  NONE = 0, STUCK = 1, COUPLING = 2;
    localparam int  FORCE_0 = 0, FORCE_1 = 1, INVERT = 2;

    // -----------------------------------------------------------------------
    // Controller and macro
    // -----------------------------------------------------------------------

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [3:0]  ra, wa, fail_addr, fail_bit;
    logic        re, we, done, pass, fail;
    logic [15:0] din, dout;

    logic [3:0]  macro_ra, macro_wa;
    logic        macro_re, macro_we;
    logic [15:0] macro_din;

    always #(PERIOD_NS / 2) clk = ~clk;

    illum_bist bist (
        .clk(clk), .rst_n(rst_n), .start(start),
        .ra(ra), .re(re), .wa(wa), .we(we), .din(din), .dout(dout),
        .done(done), .pass(pass), .fail(fail), .fail_addr(fail_addr), .fail_bit(fail_bit));

    illum_rf16x16 macro (
        .CLK(clk), .RA(macro_ra), .RE(macro_re), .WA(macro_wa), .WE(macro_we),
        .DIN(macro_din), .DOUT(dout));

    // Path from the falling-edge registers to the macro pins, which the
    // flow keeps between the macro's hold time after the falling edge and
    // its setup time before the rising edge
    real launch_ns = PERIOD_NS / 4;

    always @(ra)  macro_ra  <= #(launch_ns) ra;
    always @(re)  macro_re  <= #(launch_ns) re;
    always @(wa)  macro_wa  <= #(launch_ns) wa;
    always @(we)  macro_we  <= #(launch_ns) we;
    always @(din) macro_din <= #(launch_ns) din;

    // -----------------------------------------------------------------------
    // Planted faults
    // -----------------------------------------------------------------------

    int   fault_kind = NONE;
    int   victim_word, victim_bit, stuck_value;
    int   aggressor_word, aggressor_bit, aggressor_rise, effect;
    logic aggressor_last;

    task automatic plant;
        logic [15:0] word;
        logic        now;
        case (fault_kind)
            STUCK: begin
                word = macro.mem[victim_word];
                word[victim_bit] = stuck_value[0];
                macro.mem[victim_word] = word;
            end
            COUPLING: begin
                word = macro.mem[aggressor_word];
                now  = word[aggressor_bit];
                if (aggressor_last === !aggressor_rise[0] && now === aggressor_rise[0]) begin
                    word = macro.mem[victim_word];
                    case (effect)
                        FORCE_0: word[victim_bit] = 1'b0;
                        FORCE_1: word[victim_bit] = 1'b1;
                        default: word[victim_bit] = ~word[victim_bit];
                    endcase
                    macro.mem[victim_word] = word;
                end
                aggressor_last = now;
            end
            default: ;
        endcase
    endtask

    always @(macro.written) plant();

    // -----------------------------------------------------------------------
    // Monitors
    // -----------------------------------------------------------------------

    int reads, writes, collisions, unknown_reads;

    always @(posedge clk) begin
        if (macro_re === 1'b1) reads++;
        if (macro_we === 1'b1) writes++;
        if (macro_re === 1'b1 && macro_we === 1'b1 && macro_ra === macro_wa) collisions++;
        if (bist.read_1 === 1'b1 && $isunknown(dout)) unknown_reads++;
    end

    // -----------------------------------------------------------------------
    // One run of the controller
    // -----------------------------------------------------------------------

    int cycles;
    int hold_start;
    int clean_failures = 0;

    task automatic run(input real launch);
        launch_ns = launch;
        for (int i = 0; i < 16; i++) macro.mem[i] = 'x;
        aggressor_last = 1'bx;
        plant();

        @(negedge clk) rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        hold_start = macro.hold_violations;
        reads = 0; writes = 0; collisions = 0; unknown_reads = 0;
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 1;
        while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(negedge clk);
            cycles++;
        end
        repeat (2) @(negedge clk);
    endtask

    function automatic logic [15:0] background(input int word);
        return word % 2 ? 16'haaaa : 16'h5555;
    endfunction

    task automatic check(input string name, input string what, input bit ok);
        if (ok) $display("check %s %s ok", name, what);
        else begin
            $display("check %s %s FAILED", name, what);
            clean_failures++;
        end
    endtask

    task automatic clean(input string name, input real launch);
        int failures_before;
        bit contents;
        failures_before = clean_failures;
        fault_kind = NONE;
        run(launch);
        contents = 1'b1;
        for (int i = 0; i < 16; i++)
            if (macro.mem[i] !== background(i)) contents = 1'b0;
        check(name, "done_in_time", done === 1'b1 && cycles < CYCLE_LIMIT);
        check(name, "pass",         pass === 1'b1 && fail === 1'b0);
        check(name, "reads",        reads == OPERATIONS);
        check(name, "writes",       writes == OPERATIONS);
        check(name, "collisions",   collisions == 0);
        check(name, "known_reads",  unknown_reads == 0);
        check(name, "contents",     contents);
        $display("case %s clean %s cycles %0d launch_ns %.2f hold_violations %0d failed_checks %0d",
                 name, clean_failures == failures_before ? "passed" : "FAILED", cycles, launch,
                 macro.hold_violations - hold_start, clean_failures - failures_before);
    endtask

    task automatic faulty(input string name, input string kind, input int word, input int bit_index,
                          input real launch);
        bit    flagged;
        string outcome;
        run(launch);
        flagged = done === 1'b1 && cycles < CYCLE_LIMIT && fail === 1'b1 && pass === 1'b0
                  && fail_addr === 4'(word) && fail_bit === 4'(bit_index);
        outcome = "MISSED";
        if (flagged) outcome = "flagged";
        $display("case %s %s %s cycles %0d done %b fail %b address %0d bit %0d expected_address %0d expected_bit %0d hold_violations %0d",
                 name, kind, outcome, cycles, done, fail, fail_addr, fail_bit,
                 word, bit_index, macro.hold_violations - hold_start);
    endtask

    task automatic stuck(input string name, input int word, input int bit_index, input int value,
                         input real launch);
        fault_kind  = STUCK;
        victim_word = word;
        victim_bit  = bit_index;
        stuck_value = value;
        faulty(name, "stuck_at", word, bit_index, launch);
    endtask

    task automatic coupling(input string name, input int from_word, input int from_bit, input int rise,
                            input int to_word, input int to_bit, input int how, input real launch);
        fault_kind     = COUPLING;
        aggressor_word = from_word;
        aggressor_bit  = from_bit;
        aggressor_rise = rise;
        victim_word    = to_word;
        victim_bit     = to_bit;
        effect         = how;
        faulty(name, "coupling", to_word, to_bit, launch);
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------

    real early, late;

    initial begin
        early = macro.T_HOLD_NS + MARGIN_NS;
        late  = PERIOD_NS / 2 - macro.T_SETUP_NS - MARGIN_NS;
        $display("launch window %.2f to %.2f ns after the falling edge", early, late);
        if (early > late) begin
            $display("error: no launch window between the hold and setup times");
            $finish;
        end

        clean("clean_early", early);
        clean("clean_late",  late);

        stuck("stuck0_word0_bit3",    0,  3, 0, early);
        stuck("stuck1_word0_bit15",   0, 15, 1, early);
        stuck("stuck0_word15_bit0",  15,  0, 0, early);
        stuck("stuck1_word15_bit12", 15, 12, 1, late);

        // Aggressor below the victim, caught by the ascending elements
        coupling("rise_forces1_2to9",    2,  5, 1,  9,  5, FORCE_1, early);
        coupling("fall_inverts_6to14",   6,  0, 0, 14, 11, INVERT,  early);

        // Aggressor above the victim, caught by the descending elements
        coupling("rise_forces1_13to4",  13,  0, 1,  4,  7, FORCE_1, early);
        coupling("rise_forces0_11to1",  11,  8, 1,  1,  8, FORCE_0, late);

        $display("hold_violations %0d", macro.hold_violations);
        $display("end of bench");
        $finish;
    end

endmodule
