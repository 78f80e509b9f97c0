// Behavioural TDC, edge counter and retime captures of the Atarin analog macro.
// The TDC latches the sign of each ring pair (a_k > b_k) on the rising reference edge.
// The counter advances on p0, and the first p2 and the first p6 rising edge after
// the reference rises capture the count, as the transistor retime flops do.
// p0 and p2 rise with pairs 1 and 3, and p6 (b3) rises as pair 3 falls.

module sense(in, out);
  input  wire [4:0]  in;     // {ref, pair1, pair2, pair3, pair4}
  output wire [17:0] out;    // {tdc[7:0], cnt2[4:0], cnt6[4:0]}

  wire ref_edge = in[4];
  wire [4:1] pair = {in[0], in[1], in[2], in[3]};
  wire p0 = pair[1];
  wire p2 = pair[3];
  wire p6 = ~pair[3];

  reg [7:0] tdc;
  reg [4:0] count;
  reg [4:0] cnt2;
  reg [4:0] cnt6;
  reg sampled2;
  reg sampled6;

  initial begin
    tdc = 8'd0;
    count = 5'd0;
    cnt2 = 5'd0;
    cnt6 = 5'd0;
    sampled2 = 1'b0;
    sampled6 = 1'b0;
  end

  always @(posedge ref_edge)
    tdc <= {~pair, pair};

  always @(posedge p0)
    count <= count + 5'd1;

  // retime flops, capture on their rising output
  always @(posedge p2) begin
    sampled2 <= ref_edge;
    if (ref_edge && !sampled2)
      cnt2 <= count;
  end

  always @(posedge p6) begin
    sampled6 <= ref_edge;
    if (ref_edge && !sampled6)
      cnt6 <= count;
  end

  assign out = {tdc, cnt2, cnt6};
endmodule
