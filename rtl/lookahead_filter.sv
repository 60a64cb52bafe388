// =============================================================================
// lookahead_filter.sv : look-ahead IIR with precomputed output bits
// =============================================================================
`timescale 1ns / 1ps

module lookahead_filter #(
    parameter int WIDTH = 12,
    parameter int FRAC  = 8
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    x,
    input  logic signed [WIDTH-1:0] fn2,
    input  logic signed [WIDTH-1:0] fd2,
    output logic                    s_pos,
    output logic                    s_neg
);

    localparam int ACC      = 2 * WIDTH + 1;
    localparam int WIDE     = ACC - FRAC;
    localparam int MULTIPLE = WIDTH + 4;
    localparam int NIBBLES  = WIDTH / 4;

    localparam logic [WIDTH-1:0] SIGN_BIT = {1'b1, {(WIDTH - 1){1'b0}}};

    // c + 256 saturates for a top nibble of 0111, c - 256 for 1000, which
    // are picks 15 and 0 of the offset top nibble
    localparam int NEAR_TOP    = 16 * (NIBBLES - 1) + 15;
    localparam int NEAR_BOTTOM = 16 * (NIBBLES - 1);

    // -------------------------------------------------------------------------
    // Word helpers
    // -------------------------------------------------------------------------
    // Bit tests rather than comparisons, so no carry chain follows a sum
    function automatic logic above_word(input logic signed [WIDE-1:0] value);
        above_word = !value[WIDE-1] && value[WIDE-2:WIDTH-1] != '0;
    endfunction

    function automatic logic below_word(input logic signed [WIDE-1:0] value);
        below_word = value[WIDE-1] && value[WIDE-2:WIDTH-1] != '1;
    endfunction

    // s_pos: value >= -1, s_neg: value >= +1, at full width
    function automatic logic at_least_minus_one(input logic signed [WIDE-1:0] value);
        at_least_minus_one = !value[WIDE-1] || value[WIDE-2:FRAC] == '1;
    endfunction

    function automatic logic at_least_one(input logic signed [WIDE-1:0] value);
        at_least_one = !value[WIDE-1] && value[WIDE-2:FRAC] != '0;
    endfunction

    // One-hot nibbles of c + 2048
    function automatic logic [NIBBLES*16-1:0] picks(input logic [WIDTH-1:0] value);
        logic [WIDTH-1:0] offset;

        offset = value ^ SIGN_BIT;
        for (int k = 0; k < NIBBLES; k++)
            picks[16*k +: 16] = 16'(1) << offset[4*k +: 4];
    endfunction

    // -------------------------------------------------------------------------
    // Terms of the static words
    // -------------------------------------------------------------------------
    // With y = c + x unsaturated the recursion is
    //   c(n+2) = x (fn2 - fd2) - floor(fd2 c(n) / 256)
    // so x only selects an addend and the product sees c alone. The product
    // is summed from multiples of fd2 picked by the nibbles of c + 2048, and
    // -floor(p / 256) = (255 - p) >>> 8 turns the floor into a shift. Where y
    // or c itself saturates, c(n+2) is a constant of the words.
    logic [15:0][MULTIPLE-1:0] multiple;
    logic signed [ACC-1:0]     addend_pos, addend_neg;
    logic signed [WIDTH-1:0]   c_top, c_bottom, c_max_neg, c_min_pos;

    lookahead_words #(
        .WIDTH(WIDTH),
        .FRAC (FRAC)
    ) words (
        .fn2       (fn2),
        .fd2       (fd2),
        .multiple  (multiple),
        .addend_pos(addend_pos),
        .addend_neg(addend_neg),
        .c_top     (c_top),
        .c_bottom  (c_bottom),
        .c_max_neg (c_max_neg),
        .c_min_pos (c_min_pos)
    );

    // -------------------------------------------------------------------------
    // Sequencing
    // -------------------------------------------------------------------------
    // Even and odd samples form two independent recursions (z^-2), so each
    // has two clock periods from c(n) to c(n+2). phase is the parity of the
    // current sample.
    logic started;      // x(0) has been captured
    logic primed;       // sample 0 is over
    logic phase;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            started <= 1'b0;
        else
            started <= 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= 1'b0;
            primed <= 1'b0;
        end else if (started) begin
            phase  <= ~phase;
            primed <= 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Recursions
    // -------------------------------------------------------------------------
    // The state holds c as one-hot nibble picks of the unsaturated sum plus
    // two overflow flags, so neither saturation nor a select decoder sits in
    // the two-period loop.
    typedef struct packed {
        logic [NIBBLES*16-1:0] picks;
        logic                  over_max;
        logic                  over_min;
        logic                  pos;
        logic                  neg;
    } step_t;

    function automatic step_t finish(input logic                    fixed,
                                     input logic signed [WIDTH-1:0] fixed_value,
                                     input logic signed [WIDE-1:0]  sum);
        if (fixed) begin
            finish.picks    = picks(fixed_value);
            finish.over_max = 1'b0;
            finish.over_min = 1'b0;
            finish.pos      = at_least_minus_one(WIDE'(fixed_value));
            finish.neg      = at_least_one(WIDE'(fixed_value));
        end else begin
            finish.picks    = picks(WIDTH'(sum));
            finish.over_max = above_word(sum);
            finish.over_min = below_word(sum);
            finish.pos      = at_least_minus_one(sum);
            finish.neg      = at_least_one(sum);
        end
    endfunction

    for (genvar r = 0; r < 2; r++) begin : recursion
        logic                      x_state;     // x of the last sample of this parity
        logic                      over_max;    // c saturated at the top
        logic                      over_min;    // c saturated at the bottom
        logic [NIBBLES*16-1:0]     c_picks;     // nibbles of c + 2048, one-hot

        logic                      near_top, near_bottom;
        logic signed [WIDTH-1:0]   fixed_pos, fixed_neg;
        logic signed [ACC-1:0]     high, middle, low, addend;
        logic        [ACC-1:0]     sum_a, carry_a, sum_b, carry_b;
        logic signed [ACC-1:0]     total;
        step_t                     next;

        // x capture on the falling edge of this parity's sample
        always_ff @(negedge clk or negedge rst_n) begin
            if (!rst_n)
                x_state <= 1'b0;
            else if (phase == 1'(r))
                x_state <= x;
        end

        always_comb begin
            // Cases fixed by saturation
            near_top    = over_max || c_picks[NEAR_TOP];
            near_bottom = over_min || c_picks[NEAR_BOTTOM];
            fixed_pos   = over_min ? c_min_pos : c_top;
            fixed_neg   = over_max ? c_max_neg : c_bottom;

            // Nibble products
            high   = '0;
            middle = '0;
            low    = '0;
            for (int k = 0; k < 16; k++) begin
                high   |= {ACC{c_picks[32 + k]}} & (~ACC'(signed'(multiple[k])) <<< 8);
                middle |= {ACC{c_picks[16 + k]}} & (~ACC'(signed'(multiple[k])) <<< 4);
                low    |= {ACC{c_picks[k]}} & ~ACC'(signed'(multiple[k]));
            end
            addend = x_state ? addend_pos : addend_neg;

            // Carry-save reduction, x last because it arrives half a period late
            sum_a   = high ^ middle ^ low;
            carry_a = ((high & middle) | (high & low) | (middle & low)) << 1;
            sum_b   = sum_a ^ carry_a ^ addend;
            carry_b = ((sum_a & carry_a) | (sum_a & addend) | (carry_a & addend)) << 1;
            total   = signed'(sum_b + carry_b);

            if (x_state)
                next = finish(over_min || near_top, fixed_pos, WIDE'(total >>> FRAC));
            else
                next = finish(over_max || near_bottom, fixed_neg, WIDE'(total >>> FRAC));
        end

        // c(n+2) loads at the start of sample n+2
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                over_max <= 1'b0;
                over_min <= 1'b0;
                c_picks  <= picks('0);
            end else if (primed && phase != 1'(r)) begin
                over_max <= next.over_max;
                over_min <= next.over_min;
                c_picks  <= next.picks;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Output bits on the rising edge
    // -------------------------------------------------------------------------
    // s_pos and s_neg launch on the rise so the output flop, clocked on the
    // later gated falling edge, gets half a period of hold.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s_pos <= 1'b1;
            s_neg <= 1'b0;
        end else if (primed) begin
            s_pos <= phase ? recursion[0].next.pos : recursion[1].next.pos;
            s_neg <= phase ? recursion[0].next.neg : recursion[1].next.neg;
        end
    end

endmodule


// =============================================================================
// Terms of the static words, kept as their own module so that synthesis
// does not take their deep (untimed) sums for late arrivals in the loop.
// =============================================================================
/* verilator lint_off DECLFILENAME */
module lookahead_words #(
    parameter int WIDTH = 12,
    parameter int FRAC  = 8
) (
    input  logic signed [WIDTH-1:0]            fn2,
    input  logic signed [WIDTH-1:0]            fd2,
    output logic        [15:0][WIDTH+3:0]      multiple,
    output logic signed [2*WIDTH:0]            addend_pos,
    output logic signed [2*WIDTH:0]            addend_neg,
    output logic signed [WIDTH-1:0]            c_top,
    output logic signed [WIDTH-1:0]            c_bottom,
    output logic signed [WIDTH-1:0]            c_max_neg,
    output logic signed [WIDTH-1:0]            c_min_pos
);
/* verilator lint_on DECLFILENAME */

    localparam int WIDE = 2 * WIDTH + 1 - FRAC;

    localparam logic signed [WIDTH-1:0] WORD_MAX  = {1'b0, {(WIDTH - 1){1'b1}}};
    localparam logic signed [WIDTH-1:0] WORD_MIN  = {1'b1, {(WIDTH - 1){1'b0}}};

    // 255 for the floor plus 256 + 16 + 1 for the inverted nibble products
    localparam int                      ADDEND    = (1 << FRAC) - 1 + (1 << 8) + (1 << 4) + 1;
    localparam logic        [FRAC-1:0]  LOW_BYTE  = FRAC'(ADDEND);
    localparam logic        [1:0]       LOW_CARRY = 2'(ADDEND >> FRAC);

    function automatic logic signed [WIDTH-1:0] saturate(input logic signed [WIDE-1:0] value);
        if (!value[WIDE-1] && value[WIDE-2:WIDTH-1] != '0)
            saturate = WORD_MAX;
        else if (value[WIDE-1] && value[WIDE-2:WIDTH-1] != '1)
            saturate = WORD_MIN;
        else
            saturate = WIDTH'(value);
    endfunction

    // The words are static, so these sums are untimed ripple chains, the
    // smallest form.
    function automatic logic signed [WIDE-1:0] ripple(input logic [WIDE-1:0] a,
                                                      input logic [WIDE-1:0] b,
                                                      input logic            carry_in);
        logic carry;

        carry = carry_in;
        for (int i = 0; i < WIDE; i++) begin
            ripple[i] = a[i] ^ b[i] ^ carry;
            carry     = (a[i] & b[i]) | (carry & (a[i] ^ b[i]));
        end
    endfunction

    logic signed [WIDE-1:0] word_n, word_d, times [16];
    logic signed [WIDE-1:0] difference, upper_base, bottom_sum, min_sum, ceiling;

    always_comb begin
        word_n = WIDE'(fn2);
        word_d = WIDE'(fd2);

        // k fd2 from seven sums
        times[0]  = '0;
        times[1]  = word_d;
        times[2]  = word_d <<< 1;
        times[4]  = word_d <<< 2;
        times[8]  = word_d <<< 3;
        times[3]  = ripple(times[2], times[1], 1'b0);
        times[5]  = ripple(times[4], times[1], 1'b0);
        times[7]  = ripple(times[8], ~times[1], 1'b1);
        times[9]  = ripple(times[8], times[1], 1'b0);
        times[11] = ripple(times[8], times[3], 1'b0);
        times[13] = ripple(times[8] <<< 1, ~times[3], 1'b1);
        times[15] = ripple(times[8] <<< 1, ~times[1], 1'b1);
        times[6]  = times[3] <<< 1;
        times[10] = times[5] <<< 1;
        times[12] = times[3] <<< 2;
        times[14] = times[7] <<< 1;
        for (int k = 0; k < 16; k++)
            multiple[k] = (WIDTH + 4)'(times[k]);

        // Addends 255 + 2048 fd2 +- 256 (fn2 - fd2). The nibble products
        // enter inverted (-m = ~m + 1), so their three ones (bits 8, 4 and 0)
        // join too. The low byte is then constant.
        difference = ripple(word_n, ~word_d, 1'b1);
        upper_base = (word_d <<< (WIDTH - 1 - FRAC)) | WIDE'(LOW_CARRY);
        addend_pos = {ripple(upper_base, difference, 1'b0), LOW_BYTE};
        addend_neg = {ripple(upper_base, ~difference, 1'b1), LOW_BYTE};

        // Saturated cases, with ceiling = ceil(fd2 / 256):
        //   y = max, x = +1:  fn2 - floor(2047 fd2 / 256) = ceiling - (8 fd2 - fn2)
        //   y = min, x = -1:  8 fd2 - fn2
        //   c = max, x = -1:  ceiling - (7 fd2 + fn2)
        //   c = min, x = +1:  7 fd2 + fn2
        ceiling    = ripple(word_d >>> FRAC, '0, fd2[FRAC-1:0] != '0);
        bottom_sum = ripple(word_d <<< (WIDTH - 1 - FRAC), ~word_n, 1'b1);
        min_sum    = ripple(word_n, times[7], 1'b0);
        c_bottom   = saturate(bottom_sum);
        c_top      = saturate(ripple(ceiling, ~bottom_sum, 1'b1));
        c_min_pos  = saturate(min_sum);
        c_max_neg  = saturate(ripple(ceiling, ~min_sum, 1'b1));
    end

endmodule
