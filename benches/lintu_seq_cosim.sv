// d_cosim top for lintu_seq, one input and one output vector
`timescale 1ns / 1ps

// d_cosim takes the leftmost bit of a vector first, under Icarus as under
// vlnggen, so list position k in the d_cosim instance is bit (N-1-k).
//
// | vector      | bit | list position | signal    |
// |-------------|-----|---------------|-----------|
// | pins_in     | 4   | 0             | clk       |
// | pins_in     | 3   | 1             | rst_n     |
// | pins_in     | 2   | 2             | test      |
// | pins_in     | 1   | 3             | en_req    |
// | pins_in     | 0   | 4             | cmp_q     |
// | pins_out    | 11  | 0             | amp_en    |
// | pins_out    | 10  | 1             | fb_en     |
// | pins_out    | 9   | 2             | rsta      |
// | pins_out    | 8   | 3             | rstb      |
// | pins_out    | 7   | 4             | trkb      |
// | pins_out    | 6   | 5             | cmp_clk   |
// | pins_out    | 5   | 6             | alow      |
// | pins_out    | 4   | 7             | result[0] |
// | pins_out    | 3   | 8             | result[1] |
// | pins_out    | 2   | 9             | result[2] |
// | pins_out    | 1   | 10            | result[3] |
// | pins_out    | 0   | 11            | done      |
module lintu_seq_cosim (
    input  wire [4:0]  pins_in,
    output wire [11:0] pins_out
);

    wire [3:0] result;

    lintu_seq core (
        .clk     (pins_in[4]),
        .rst_n   (pins_in[3]),
        .test    (pins_in[2]),
        .en_req  (pins_in[1]),
        .cmp_q   (pins_in[0]),
        .amp_en  (pins_out[11]),
        .fb_en   (pins_out[10]),
        .rsta    (pins_out[9]),
        .rstb    (pins_out[8]),
        .trkb    (pins_out[7]),
        .cmp_clk (pins_out[6]),
        .alow    (pins_out[5]),
        .result  (result),
        .done    (pins_out[0])
    );

    assign pins_out[4:1] = {result[0], result[1], result[2], result[3]};

endmodule
