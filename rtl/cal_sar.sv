// Offset calibration of the recording channel by successive approximation.
// en passes a synchroniser that samples on both clock edges, so the search starts
// within one clock period of en. The trim code is then searched from the MSB down,
// one bit per rising edge, keeping a bit while the comparator reports out above vmid.
// rstb rises with the last decision and starts the slow release of the preamp's
// reset switches, and done rises two and a half periods later, when the release
// is complete. Lowering en returns everything to idle at once.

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

    logic [1:0] sync_rise;
    logic [1:0] sync_fall;
    logic       rst_n;
    logic [5:0] trial;
    logic [1:0] release_count;
    logic       release_end;

    // Enable synchroniser
    // Two chains, one a clock edge behind the other, so en is taken on the first
    // edge of either polarity and confirmed half a period later. Half a period is
    // far more than any flop needs to settle at this clock rate.
    always_ff @(posedge clk or negedge en) begin
        if (!en) sync_rise <= 2'b00;
        else     sync_rise <= {sync_fall[0], 1'b1};
    end

    always_ff @(negedge clk or negedge en) begin
        if (!en) sync_fall <= 2'b00;
        else     sync_fall <= {sync_rise[0], 1'b1};
    end

    assign rst_n = sync_rise[1] | sync_fall[1];

    // Search
    // The comparator leaves reset with rst_n and decides on the next falling edge,
    // or at once when rst_n rises on a falling edge, since the trial code 32 is the
    // idle code and has long settled.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim  <= MidCode;
            trial <= MidCode;
        end else if (trial != 6'd0) begin
            trim  <= (trim & ~trial) | (cmp ? trial : 6'd0) | (trial >> 1);
            trial <= trial >> 1;
        end
    end

    assign cmp_en = rst_n && (trial != 6'd0);
    assign rstb   = rst_n && (trial == 6'd0);

    // Release timing
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                        release_count <= 2'd0;
        else if (rstb && !release_count[1]) release_count <= release_count + 2'd1;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) release_end <= 1'b0;
        else        release_end <= release_count[1];
    end

    assign done = release_end;

endmodule
