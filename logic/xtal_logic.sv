// Tuning word registers and decoder

module xtal_logic (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         update,
    input  logic [5:0]   coarse,
    input  logic [9:0]   fine,
    output logic [62:0]  csel,
    output logic [30:0]  fine_full,
    output logic [159:0] fine_sub
);

    localparam logic [5:0] COARSE_RESET = 6'd32;
    localparam logic [9:0] FINE_RESET = 10'd512;

    logic       gated_clk;
    logic [5:0] coarse_q;
    logic [9:0] fine_q;
    logic [4:0] segment;
    logic [4:0] binary;
    logic [31:0] therm;
    logic [31:0] reached;

    // Gate the register clock with UPDATE
    // The kit cell is placed by hand so that synthesis keeps its glitch-free latch.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK(clk),
        .GATE(update),
        .GCLK(gated_clk)
    );

    // Register both words
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            coarse_q <= COARSE_RESET;
            fine_q <= FINE_RESET;
        end else begin
            coarse_q <= coarse;
            fine_q <= fine;
        end
    end

    // Decode the coarse word
    always_comb begin
        for (int j = 0; j < 63; j++)
            csel[j] = (coarse_q > 6'(j));
    end

    // Split the fine word
    assign segment = fine_q[9:5];
    assign binary = fine_q[4:0];

    // Decode the fine segments
    // Segment 31 has no full line, so its sub-groups only fill from the binary bits.
    always_comb begin
        for (int k = 0; k < 32; k++) begin
            therm[k] = (segment > 5'(k));
            reached[k] = (segment >= 5'(k));
            for (int i = 0; i < 5; i++)
                fine_sub[5 * k + i] = therm[k] | (reached[k] & binary[i]);
        end
        fine_full = therm[30:0];
    end

endmodule
