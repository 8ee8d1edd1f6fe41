// ------------------------------------------------------------------
// sequencer.sv: write and read pointers of the stage-2 bank
// ------------------------------------------------------------------

module sequencer (
    input  logic [7:0]  ph,
    input  logic        rst_n,
    input  logic [3:0]  code,
    output logic [63:0] selw,
    output logic [63:0] selr
);

    // Delay in frames, code 0 reads as 1 and 9 to 15 as 8
    logic [3:0] delay;
    assign delay = (code == 4'd0) ? 4'd1 :
                   (code > 4'd8)  ? 4'd8 : code;

    // Read pointer r = w - delay + 1 (mod 8), as a left rotation of w
    logic [2:0] turn;
    assign turn = 3'(4'd8 - delay + 4'd1);

    function automatic logic [7:0] rotate_left(input logic [7:0] value,
                                               input logic [2:0] amount);
        rotate_left = (value << amount) | (value >> (4'd8 - {1'b0, amount}));
    endfunction

    for (genvar x = 0; x < 8; x++) begin : path
        logic [7:0] write_pointer;
        logic [7:0] read_pointer;

        // Write pointer, starts at cap 0 on the first ph[x] after reset
        always_ff @(posedge ph[x] or negedge rst_n)
            if (!rst_n)
                write_pointer <= 8'd0;
            else if (write_pointer == 8'd0)
                write_pointer <= 8'd1;
            else
                write_pointer <= rotate_left(write_pointer, 3'd1);

        // Read pointer, loaded mid-frame at ph[x+4]
        // code is not synchronised to the phases. A change close to
        // ph[x+4] can load a wrong pointer, at worst two caps or none, for
        // one frame.
        always_ff @(posedge ph[(x + 4) % 8] or negedge rst_n)
            if (!rst_n)
                read_pointer <= 8'd0;
            else
                read_pointer <= rotate_left(write_pointer, turn);

        assign selw[8 * x +: 8] = write_pointer;
        assign selr[8 * x +: 8] = read_pointer;
    end

endmodule
