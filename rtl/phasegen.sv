// Two-phase non-overlapping clock generator that divides CLK by 32.
`timescale 1ns / 1ps

module phasegen (
    input  logic clk,
    input  logic pd,
    output logic phi1,
    output logic phi1e,
    output logic phi2,
    output logic phi2e,
    output logic rst,
    output logic sample
);

  logic [1:0] pd_sync;
  logic       powered_down;
  logic [4:0] count;
  logic [4:0] count_next;
  logic [1:0] periods;  // whole periods since release, saturates at 2

  // PD SYNCHRONISER
  // PD sets both flip-flops directly, so power-down needs no clock and the
  // logic starts from a known state. Release is taken through both flip-flops.
  always_ff @(posedge clk or posedge pd)
    if (pd) pd_sync <= 2'b11;
    else pd_sync <= {pd_sync[0], 1'b0};

  assign powered_down = pd_sync[1];

  // COUNTER AND PHASES
  // The counter is parked at 31, so the first edge after release starts count 0.
  // Each phase is decoded from the next count and registered on the same edge.
  assign count_next = count + 5'd1;

  always_ff @(posedge clk or posedge powered_down)
    if (powered_down) begin
      count <= 5'd31;
      phi1  <= 1'b0;
      phi1e <= 1'b0;
      phi2  <= 1'b0;
      phi2e <= 1'b0;
    end else begin
      count <= count_next;
      phi1  <= count_next <= 5'd13;
      phi1e <= count_next <= 5'd12;
      phi2  <= count_next >= 5'd16 && count_next <= 5'd29;
      phi2e <= count_next >= 5'd16 && count_next <= 5'd28;
    end

  // ADC STROBE
  // SAMPLE is high in counts 2 to 11 of PHI1 once RST has fallen. It rises after the
  // kicks of PHI1's rise and falls on an edge that moves no switch, two cycles ahead of PHI1.
  always_ff @(posedge clk or posedge powered_down)
    if (powered_down) sample <= 1'b0;
    else sample <= !rst && count_next >= 5'd2 && count_next <= 5'd11;

  // RESET RELEASE
  // periods counts the edges that leave count 31. RST falls in the gap before
  // the third PHI1, on the edge that starts count 31, so no phase edge races it.
  always_ff @(posedge clk or posedge powered_down)
    if (powered_down) begin
      periods <= 2'd0;
      rst     <= 1'b1;
    end else if (count == 5'd31 && periods != 2'd2) begin
      periods <= periods + 2'd1;
    end else if (count == 5'd30 && periods == 2'd2) begin
      rst <= 1'b0;
    end

endmodule
