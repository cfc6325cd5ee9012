// APC counter with burst control

`timescale 1ns / 1ps

module apc_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       burst_en,
    input  logic       pwr_dn,
    input  logic       dec,
    input  logic [5:0] init,
    output logic       strobe,
    output logic       rst_int,
    output logic       smp,
    output logic [5:0] code
);

    localparam logic [2:0] REST_CYCLES = 3'd5;

    logic       power_meta;
    logic       power_sync;
    logic [2:0] rest_count;
    logic       burst_void;
    logic [5:0] code_up;
    logic [5:0] code_down;
    logic [5:0] code_next;
    logic [5:0] preset_n;
    logic [5:0] clear_n;
    logic       enable_sequence;
    logic       clk_sequence;
    logic       clk_steps;
    logic       clk_code;

    // Synchronise power-down
    // Both stages reset high, so the cycles after rst_n rises count as a
    // power-down release.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            power_meta <= 1'b1;
            power_sync <= 1'b1;
        end else begin
            power_meta <= pwr_dn;
            power_sync <= power_meta;
        end
    end

    // Gate the clocks
    // Through a burst's data the sequencer holds until burst_en falls or
    // power-down arrives, the code changes only on a strobe, and its steps
    // follow the code only while the node is reset, so these three clocks
    // stop; the synchroniser alone runs on clk throughout. Each enable is
    // high whenever a flop that it clocks would change at the next edge.
    assign enable_sequence = rst_int | smp | strobe | !burst_en | power_sync;

`ifdef SYNTHESIS
    // The kit's gate cells, each driving its 6 to 12 flops without a tree,
    // so that the outputs' clock arrives within the output budget.
    sky130_fd_sc_hd__dlclkp_2 sequence_gate (.CLK(clk), .GATE(enable_sequence), .GCLK(clk_sequence));
    sky130_fd_sc_hd__dlclkp_2 steps_gate (.CLK(clk), .GATE(rst_int), .GCLK(clk_steps));
    sky130_fd_sc_hd__dlclkp_2 code_gate (.CLK(clk), .GATE(strobe), .GCLK(clk_code));
`else
    // Each gate as the cell works: a latch open while clk is low, then AND
    logic sequence_enabled;
    logic steps_enabled;
    logic code_enabled;
    always_latch begin
        if (!clk) begin
            sequence_enabled = enable_sequence;
            steps_enabled    = rst_int;
            code_enabled     = strobe;
        end
    end
    assign clk_sequence = clk & sequence_enabled;
    assign clk_steps    = clk & steps_enabled;
    assign clk_code     = clk & code_enabled;
`endif

    // Precompute both steps, saturating
    // The node is reset for at least five cycles after each count and after
    // rst_n, so these registers are current at every count, and dec only
    // selects between them.
    always_ff @(posedge clk_steps) begin
        code_up   <= (code == 6'd63) ? code : code + 6'd1;
        code_down <= (code == 6'd0) ? code : code - 6'd1;
    end

    // Select on dec
    // dec comes from the latch late in the strobe cycle, so it drives only
    // the multiplexer ahead of the code register.
    assign code_next = dec ? code_down : code_up;

    // Load init on reset
    // Each code bit is a flop with set and clear, so rst_n loads init without
    // a clock edge.
    assign preset_n = {6{rst_n}} | ~init;
    assign clear_n  = {6{rst_n}} | init;

    for (genvar i = 0; i < 6; i++) begin : code_bit
        always_ff @(posedge clk_code or negedge clear_n[i] or negedge preset_n[i]) begin
            if (!clear_n[i])
                code[i] <= 1'b0;
            else if (!preset_n[i])
                code[i] <= 1'b1;
            else
                code[i] <= code_next[i];
        end
    end

    // Skip a burst that power-down or reset cuts
    // The flag clears only once burst_en is seen low, so a cut burst is never
    // released again part-way through its data. A burst that starts during
    // power-down is not cut: its release waits for the rest time.
    always_ff @(posedge clk_sequence or negedge rst_n) begin
        if (!rst_n)
            burst_void <= 1'b1;
        else if (power_sync && !rst_int)
            burst_void <= 1'b1;
        else if (!burst_en)
            burst_void <= 1'b0;
    end

    // Sequence the node
    // These reset values are also what the first edge after reset loads,
    // because power_sync is still high then, so a release of rst_n close to
    // an edge leaves none of them out of step.
    always_ff @(posedge clk_sequence or negedge rst_n) begin
        if (!rst_n) begin
            strobe     <= 1'b0;
            rst_int    <= 1'b1;
            smp        <= 1'b1;
            rest_count <= 3'd1;
        end else if (power_sync || strobe) begin
            strobe     <= 1'b0;
            rst_int    <= 1'b1;
            smp        <= 1'b1;
            rest_count <= 3'd1;
        end else if (!rst_int) begin
            // Withhold the strobe when the first stage has already caught
            // pwr_dn. That stage is what power_sync holds through the strobe
            // cycle, so every strobe is followed by its count.
            smp    <= 1'b0;
            strobe <= !burst_en && !power_meta;
        end else begin
            if (rest_count != REST_CYCLES)
                rest_count <= rest_count + 3'd1;
            if (burst_en && !burst_void && rest_count == REST_CYCLES)
                rst_int <= 1'b0;
        end
    end

endmodule
