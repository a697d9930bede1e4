// d_cosim top for lintu_seq, one input and one output vector
`timescale 1ns / 1ps

// d_cosim takes the leftmost bit of a vector first, under Icarus as under
// vlnggen, so list position k in the d_cosim instance is bit (N-1-k).
//
// | vector      | bit | list position | signal    |
// |-------------|-----|---------------|-----------|
// | pins_in     | 5   | 0             | clk       |
// | pins_in     | 4   | 1             | rst_n     |
// | pins_in     | 3   | 2             | test      |
// | pins_in     | 2   | 3             | en_req    |
// | pins_in     | 1   | 4             | lg_req    |
// | pins_in     | 0   | 5             | cmp_q     |
// | pins_out    | 13  | 0             | amp_en    |
// | pins_out    | 12  | 1             | fb_en     |
// | pins_out    | 11  | 2             | lg        |
// | pins_out    | 10  | 3             | rsta      |
// | pins_out    | 9   | 4             | rstb      |
// | pins_out    | 8   | 5             | trkb      |
// | pins_out    | 7   | 6             | cmp_clk   |
// | pins_out    | 6   | 7             | alow      |
// | pins_out    | 5   | 8             | result[0] |
// | pins_out    | 4   | 9             | result[1] |
// | pins_out    | 3   | 10            | result[2] |
// | pins_out    | 2   | 11            | result[3] |
// | pins_out    | 1   | 12            | result[4] |
// | pins_out    | 0   | 13            | done      |
module lintu_seq_cosim (
    input  wire [5:0]  pins_in,
    output wire [13:0] pins_out
);

    wire [4:0] result;

    lintu_seq core (
        .clk     (pins_in[5]),
        .rst_n   (pins_in[4]),
        .test    (pins_in[3]),
        .en_req  (pins_in[2]),
        .lg_req  (pins_in[1]),
        .cmp_q   (pins_in[0]),
        .amp_en  (pins_out[13]),
        .fb_en   (pins_out[12]),
        .lg      (pins_out[11]),
        .rsta    (pins_out[10]),
        .rstb    (pins_out[9]),
        .trkb    (pins_out[8]),
        .cmp_clk (pins_out[7]),
        .alow    (pins_out[6]),
        .result  (result),
        .done    (pins_out[0])
    );

    assign pins_out[5:1] = {result[0], result[1], result[2], result[3], result[4]};

endmodule
