// Offset calibration of the recording channel by successive approximation.
// The comparator decides once every half period, just after each clock edge, so the
// search takes one bit per edge, MSB first, and the state is kept in a register that
// is loaded on both edges (a rising and a falling bank, read as their XOR). The bit
// under decision follows cmp at once and is registered on the next edge. rstb rises
// with the sixth decision and starts the release of the preamp's reset switches, done
// follows ten edges (50 us) later, and lowering en returns everything to idle at once.

module cal_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    output logic       rstb,
    output logic       cmp_en,
    output logic [5:0] trim,
    output logic       done
);

    localparam logic [5:0] MidCode = 6'd32;

    logic        rise_first;
    logic        rise_second;
    logic        fall_first;
    logic        fall_second;
    logic        active;

    logic [16:0] state;
    logic [16:0] state_next;
    logic [16:0] state_rise;
    logic [16:0] state_fall;

    logic [5:0]  code;
    logic [5:0]  decided;
    logic [3:0]  release_count;
    logic        release_end;
    logic [5:0]  deciding;
    logic [5:0]  kept;
    logic        searched;

    // Enable synchroniser
    // Two chains, one a clock edge behind the other, so en is taken on the first
    // edge of either polarity and confirmed half a period later.
    always_ff @(posedge clk or negedge en) begin
        if (!en) {rise_second, rise_first} <= 2'b00;
        else     {rise_second, rise_first} <= {fall_first, 1'b1};
    end

    always_ff @(negedge clk or negedge en) begin
        if (!en) {fall_second, fall_first} <= 2'b00;
        else     {fall_second, fall_first} <= {rise_first, 1'b1};
    end

    assign active = rise_second | fall_second;

    // Both-edge state
    // The rising bank leaves its clear with fall_second, on a falling edge, and the
    // falling bank with rise_second, on a rising edge, so no bank is clocked on the
    // edge that releases its clear. The bank released second is still clear at edge 1,
    // when the other bank first loads, and zero is the right value for it there.
    always_ff @(posedge clk or negedge fall_second) begin
        if (!fall_second) state_rise <= '0;
        else               state_rise <= state_next ^ state_fall;
    end

    always_ff @(negedge clk or negedge rise_second) begin
        if (!rise_second) state_fall <= '0;
        else               state_fall <= state_next ^ state_rise;
    end

    assign state = state_rise ^ state_fall;
    assign {release_end, release_count, decided, code} = state;

    // Search
    // decided holds one bit for every edge of the search so far, from the MSB down,
    // so deciding is the bit whose decision the comparator is making now.
    assign searched = decided[0];
    assign deciding = ~decided & {1'b1, decided[5:1]};
    assign kept     = cmp ? deciding : 6'd0;

    // Release timing
    // The count stops at 10, so a tap of bits 3 and 0 (count 9) is enough to set done
    // on the tenth edge after rstb, 50 us.
    logic [3:0] release_next;
    logic       release_stop;

    assign release_stop = release_count[3] & release_count[0];
    assign release_next = (searched && !release_end) ? release_count + 4'd1 : release_count;

    assign state_next = {release_end | (searched & release_stop), release_next,
                         {1'b1, decided[5:1]}, code | kept};

    // Outputs
    // trim follows cmp between an edge and the next, so the code that the next
    // decision sees already holds the bit that the comparator has just decided.
    assign trim   = active ? (code | kept | (deciding >> 1)) : MidCode;
    assign cmp_en = active && !searched;
    assign rstb   = searched;
    assign done   = release_end;

endmodule
