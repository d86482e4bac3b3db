// TAC control for d_cosim

module tac_ctrl_cosim (
    input  logic [4:0]  inputs,
    output logic [11:0] outputs
);

    logic       clk;
    logic       rst_n;
    logic       rng;
    logic       stop;
    logic       trip;
    logic       dis;
    logic       arm;
    logic       rst_req;
    logic [7:0] code;
    logic       valid;

    // Keep these two lines in step with the bridge lists in spice/tac_ctrl.spice
    assign {clk, rst_n, rng, stop, trip} = inputs;
    assign outputs = {dis, arm, rst_req, code, valid};

    tac_ctrl control (
        .clk     (clk),
        .rst_n   (rst_n),
        .rng     (rng),
        .stop    (stop),
        .trip    (trip),
        .dis     (dis),
        .arm     (arm),
        .rst_req (rst_req),
        .code    (code),
        .valid   (valid)
    );

endmodule
