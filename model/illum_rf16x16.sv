// ---------------------------------------------------------------------------
// illum_rf16x16.sv         Real-number timing model of the register file
// ---------------------------------------------------------------------------
// Defaults are the typical figures of the model bench
// (signoff sim signoff/illum.toml model --corner typical, commit 7112a70
// with uncommitted work), and T_WRITE_NS that of the same bench at commit
// 835872f, a write of 1 into a drawn cell.

`timescale 1ns / 1ps

module illum_rf16x16 #(
    // Read path
    parameter real T_DECODE_NS     = 2.4456,
    parameter real T_LATCH_NS      = 2.4461,
    parameter real C_RBL_FF        = 19.947,
    parameter real V_PRECHARGE_V   = 1.2504,
    parameter real V_TRIP_V        = 0.6195,
    parameter real I_READ_UA       = 60.309,
    parameter real T_SENSE_FALL_NS = 1.0448,
    parameter real T_LATCH_RISE_NS = 0.8078,

    // Write, standby and energy
    parameter real T_WRITE_NS      = 3.7376,
    parameter real LEAK_BIT_NA     = 0.1043,
    parameter real E_READ_PJ       = 1.7413,

    // Input window around the high phase
    parameter real T_SETUP_NS      = 0.6224,
    parameter real T_HOLD_NS       = 1.4666
) (
    input  logic        CLK,
    input  logic [3:0]  RA,
    input  logic        RE,
    input  logic [3:0]  WA,
    input  logic        WE,
    input  logic [15:0] DIN,
    output logic [15:0] DOUT
);

    // -----------------------------------------------------------------------
    // Array and its events
    // -----------------------------------------------------------------------
    logic [15:0] mem [0:15];
    event        written;
    integer      hold_violations = 0;
    integer      reads = 0;
    integer      writes = 0;

    // -----------------------------------------------------------------------
    // Read path equations
    // -----------------------------------------------------------------------
    // A read of 0 discharges the read bitline from the precharge level to
    // the sense trip with the cell's read current, after the wordline.
    // A read of 1 leaves the bitline up and passes the latch when it opens.
    localparam real T_BITLINE_NS = C_RBL_FF * (V_PRECHARGE_V - V_TRIP_V) / I_READ_UA;
    localparam real T_READ0_NS   = T_DECODE_NS + T_BITLINE_NS + T_SENSE_FALL_NS;
    localparam real T_READ1_NS   = T_LATCH_NS + T_LATCH_RISE_NS;

    // Data is taken at the wordline, so no edge may come before it
    localparam real FALL_AFTER_WL_NS = T_READ0_NS - T_DECODE_NS;
    localparam real RISE_AFTER_WL_NS = (T_READ1_NS > T_DECODE_NS) ? T_READ1_NS - T_DECODE_NS : 0.0;
    localparam real X_AFTER_WL_NS    = (FALL_AFTER_WL_NS < RISE_AFTER_WL_NS) ?
                                       FALL_AFTER_WL_NS : RISE_AFTER_WL_NS;

    // Times of the current cycle, for benches that time an access
    realtime rwl_time   = 0;
    realtime latch_time = 0;

    // -----------------------------------------------------------------------
    // Write
    // -----------------------------------------------------------------------
    logic [3:0]  write_address;
    logic [15:0] write_data;

    always @(posedge CLK) begin
        if (WE === 1'b1) begin
            write_address = WA;
            write_data    = DIN;
            #(T_WRITE_NS);
            mem[write_address] = write_data;
            writes = writes + 1;
            -> written;
        end
    end

    // -----------------------------------------------------------------------
    // Read
    // -----------------------------------------------------------------------
    logic [3:0]  read_address;
    logic        clash;
    logic [15:0] word;
    integer      bit_index;

    always @(posedge CLK) begin
        if (RE === 1'b1) begin
            read_address = RA;
            clash        = (WE === 1'b1) && (WA === RA);
            rwl_time     = $realtime + T_DECODE_NS;
            latch_time   = $realtime + T_LATCH_NS;
            reads        = reads + 1;
            #(T_DECODE_NS);

            // A read of the word being written sees neither value
            word = clash ? 16'bx : mem[read_address];
            for (bit_index = 0; bit_index < 16; bit_index = bit_index + 1) begin
                if (word[bit_index] === 1'b0 && DOUT[bit_index] !== 1'b0)
                    DOUT[bit_index] <= #(FALL_AFTER_WL_NS) 1'b0;
                else if (word[bit_index] === 1'b1 && DOUT[bit_index] !== 1'b1)
                    DOUT[bit_index] <= #(RISE_AFTER_WL_NS) 1'b1;
                else if (word[bit_index] !== 1'b0 && word[bit_index] !== 1'b1)
                    DOUT[bit_index] <= #(X_AFTER_WL_NS) 1'bx;
            end
        end
    end

    // -----------------------------------------------------------------------
    // Setup and hold window
    // -----------------------------------------------------------------------
    // The window runs from T_SETUP_NS before the rising edge to T_HOLD_NS
    // after the falling edge, when the write drivers and wordlines have
    // released. A change before the edge is kept until the edge shows
    // whether it fell inside the window.
    localparam integer PENDING = 256;

    realtime fall_time = -1.0e9;
    realtime pending_time [0:PENDING-1];
    string   pending_name [0:PENDING-1];
    integer  pending_count = 0;
    integer  pending_index;
    integer  kept;

    task automatic violation(input string name, input realtime at);
        hold_violations = hold_violations + 1;
        $display("illum_rf16x16: hold window, %s changed at %0.3f ns", name, at);
    endtask

    task automatic input_change(input string name);
        if (CLK === 1'b1 || $realtime - fall_time < T_HOLD_NS) begin
            violation(name, $realtime);
        end else begin
            kept = 0;
            for (pending_index = 0; pending_index < pending_count; pending_index = pending_index + 1)
                if ($realtime - pending_time[pending_index] <= T_SETUP_NS) begin
                    pending_time[kept] = pending_time[pending_index];
                    pending_name[kept] = pending_name[pending_index];
                    kept = kept + 1;
                end
            if (kept == PENDING)
                $fatal(1, "illum_rf16x16: more than %0d input changes within the setup time", PENDING);
            pending_time[kept] = $realtime;
            pending_name[kept] = name;
            pending_count = kept + 1;
        end
    endtask

    always @(RA)  input_change("RA");
    always @(RE)  input_change("RE");
    always @(WA)  input_change("WA");
    always @(WE)  input_change("WE");
    always @(DIN) input_change("DIN");

    always @(posedge CLK) begin
        for (pending_index = 0; pending_index < pending_count; pending_index = pending_index + 1)
            if ($realtime - pending_time[pending_index] <= T_SETUP_NS)
                violation(pending_name[pending_index], pending_time[pending_index]);
        pending_count = 0;
    end

    always @(negedge CLK) fall_time = $realtime;

    // -----------------------------------------------------------------------
    // Summary
    // -----------------------------------------------------------------------
    final begin
        $display("illum_rf16x16: %0d reads, %0d writes, %0d hold-window violations",
                 reads, writes, hold_violations);
        $display("illum_rf16x16: read of 0 %0.3f ns and read of 1 %0.3f ns from CLK, write %0.3f ns",
                 T_READ0_NS, T_READ1_NS, T_WRITE_NS);
        $display("illum_rf16x16: read energy %0.3f pJ in all, leakage %0.2f nA per bit, %0.1f nA for 256 bits",
                 reads * E_READ_PJ, LEAK_BIT_NA, 256 * LEAK_BIT_NA);
    end

endmodule
