// Reference model of the APC counter

`timescale 1ns / 1ps

module apc_ctrl_model (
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

    localparam int MINIMUM_REST = 5;

    typedef enum { PARKED, OPENING, RUNNING, STROBING } phase_t;

    phase_t phase;
    int     edge_index;
    int     parked_at;
    logic   caught_once;
    logic   caught_twice;
    logic   skip_burst;

    // Decode the outputs
    always_comb begin
        strobe  = (phase == STROBING);
        rst_int = (phase == PARKED);
        smp     = (phase == PARKED) || (phase == OPENING);
    end

    // Park on reset
    task automatic park_on_reset();
        phase        = PARKED;
        parked_at    = edge_index;
        caught_once  = 1'b1;
        caught_twice = 1'b1;
        skip_burst   = 1'b1;
        code         = init;
    endtask

    initial edge_index = 0;

    always @(negedge rst_n) park_on_reset();

    // Advance one clock edge
    // A power-down seen on the edge restarts the rest time there, so the
    // node has rested MINIMUM_REST edges with its biases on before a release.
    // A released burst that a power-down cuts is skipped until burst_en is low.
    always @(posedge clk) begin
        edge_index = edge_index + 1;
        if (!rst_n) begin
            park_on_reset();
        end else begin
            if (caught_twice) begin
                if (phase != PARKED)
                    skip_burst = 1'b1;
                else if (!burst_en)
                    skip_burst = 1'b0;
                phase     = PARKED;
                parked_at = edge_index;
            end else begin
                case (phase)
                    PARKED:
                        if (!burst_en)
                            skip_burst = 1'b0;
                        else if (!skip_burst && edge_index - parked_at >= MINIMUM_REST)
                            phase = OPENING;
                    OPENING, RUNNING:
                        if (!burst_en && !caught_once)
                            phase = STROBING;
                        else
                            phase = RUNNING;
                    STROBING: begin
                        if (dec && code > 0)
                            code = code - 1;
                        else if (!dec && code < 63)
                            code = code + 1;
                        phase     = PARKED;
                        parked_at = edge_index;
                    end
                endcase
            end
            caught_twice = caught_once;
            caught_once  = pwr_dn;
        end
    end

endmodule
