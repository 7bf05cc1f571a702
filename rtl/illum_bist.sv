// ---------------------------------------------------------------------------
// illum_bist.sv            March C- self-test of the register file
// ---------------------------------------------------------------------------

module illum_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,

    output logic [3:0]  ra,
    output logic        re,
    output logic [3:0]  wa,
    output logic        we,
    output logic [15:0] din,
    input  logic [15:0] dout,

    output logic        done,
    output logic        pass,
    output logic        fail,
    output logic [3:0]  fail_addr,
    output logic [3:0]  fail_bit
);

    // -----------------------------------------------------------------------
    // Reset
    // -----------------------------------------------------------------------

    // Asserted at once, released on the second rising edge
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // -----------------------------------------------------------------------
    // March sequence
    // -----------------------------------------------------------------------

    // Elements: 0 w0, 1 up (r0, w1), 2 up (r1, w0), 3 down (r0, w1),
    // 4 down (r1, w0), 5 r0
    localparam logic [2:0] LAST_ELEMENT = 3'd5;

    typedef enum logic [1:0] {IDLE, RUN, DRAIN, FINISHED} state_t;

    state_t      state;
    logic        background;
    logic [2:0]  element;
    logic        step;
    logic [3:0]  address;

    logic        read_1,    read_2;
    logic [3:0]  address_1, address_2;
    logic [15:0] expect_1,  expect_2;
    logic [15:0] dout_q;
    logic [15:0] mismatch;
    logic [3:0]  lowest;

    function automatic logic descending(input logic [2:0] e);
        descending = (e >= 3'd3) && (e <= 3'd4);
    endfunction

    function automatic logic [15:0] pattern(input logic checkerboard, input logic odd);
        if (!checkerboard) pattern = 16'h0000;
        else               pattern = odd ? 16'haaaa : 16'h5555;
    endfunction

    logic        single;
    logic        is_write;
    logic        value;
    logic        last_step;
    logic        last_address;
    logic        issue;
    logic        odd_word;
    logic [15:0] data;

    assign odd_word = address[0];

    always_comb begin
        single       = (element == 3'd0) || (element == LAST_ELEMENT);
        is_write     = (element == 3'd0) || (!single && step);
        value        = is_write ? (element == 3'd1 || element == 3'd3)
                                : (element == 3'd2 || element == 3'd4);
        last_step    = single || step;
        last_address = descending(element) ? (address == 4'd0) : (address == 4'd15);
        issue        = (state == RUN);
        data         = pattern(background, odd_word) ^ {16{value}};
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state      <= IDLE;
            background <= 1'b0;
            element    <= 3'd0;
            step       <= 1'b0;
            address    <= 4'd0;
        end else begin
            case (state)
                IDLE:
                    if (start) begin
                        state      <= RUN;
                        background <= 1'b0;
                        element    <= 3'd0;
                        step       <= 1'b0;
                        address    <= 4'd0;
                    end
                RUN:
                    if (!last_step)
                        step <= 1'b1;
                    else begin
                        step <= 1'b0;
                        if (!last_address)
                            address <= descending(element) ? address - 4'd1 : address + 4'd1;
                        else if (element != LAST_ELEMENT) begin
                            element <= element + 3'd1;
                            address <= descending(element + 3'd1) ? 4'd15 : 4'd0;
                        end else if (!background) begin
                            background <= 1'b1;
                            element    <= 3'd0;
                            address    <= 4'd0;
                        end else
                            state <= DRAIN;
                    end
                DRAIN:
                    if (!read_1 && !read_2)
                        state <= FINISHED;
                default: ;
            endcase
        end

    // -----------------------------------------------------------------------
    // Macro inputs
    // -----------------------------------------------------------------------

    // Launched on the falling edge, half a cycle ahead of the macro's
    // rising edge. The flow holds them past the write release.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            ra  <= 4'd0;
            re  <= 1'b0;
            wa  <= 4'd0;
            we  <= 1'b0;
            din <= 16'd0;
        end else begin
            re <= issue && !is_write;
            we <= issue && is_write;
            if (issue && !is_write)
                ra <= address;
            if (issue && is_write) begin
                wa  <= address;
                din <= data;
            end
        end

    // -----------------------------------------------------------------------
    // Read check
    // -----------------------------------------------------------------------

    // A read issued in cycle k is sampled by the macro on edge k+1, and its
    // DOUT is captured on edge k+2, a full cycle after the macro's edge.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            read_1    <= 1'b0;
            read_2    <= 1'b0;
            address_1 <= 4'd0;
            address_2 <= 4'd0;
            expect_1  <= 16'd0;
            expect_2  <= 16'd0;
            dout_q    <= 16'd0;
        end else begin
            read_1 <= issue && !is_write;
            read_2 <= read_1;
            if (issue && !is_write) begin
                address_1 <= address;
                expect_1  <= data;
            end
            if (read_1) begin
                address_2 <= address_1;
                expect_2  <= expect_1;
                dout_q    <= dout;
            end
        end

    always_comb begin
        mismatch = dout_q ^ expect_2;
        lowest   = 4'd0;
        for (int i = 15; i >= 0; i--)
            if (mismatch[i]) lowest = 4'(i);
    end

    // -----------------------------------------------------------------------
    // Result
    // -----------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            done      <= 1'b0;
            pass      <= 1'b0;
            fail      <= 1'b0;
            fail_addr <= 4'd0;
            fail_bit  <= 4'd0;
        end else begin
            if (state == IDLE && start) begin
                fail      <= 1'b0;
                fail_addr <= 4'd0;
                fail_bit  <= 4'd0;
            end else if (read_2 && mismatch != 16'd0 && !fail) begin
                fail      <= 1'b1;
                fail_addr <= address_2;
                fail_bit  <= lowest;
            end
            if (state == DRAIN && !read_1 && !read_2) begin
                done <= 1'b1;
                pass <= !fail;
            end
        end

endmodule
