// Steering array model
`timescale 1ns / 1ps

module steering_array (
    input  logic [7:1] u,
    output real        gain_db
);

  int units;

  initial gain_db = 1.0;

  // count the units that reach the load; unit 0 always does
  // An unknown control line gives a positive gain, which matches no code.
  always @(u) begin
    units = 1;
    for (int k = 1; k <= 7; k++) if (u[k] === 1'b0) units++;
    if ($isunknown(u)) gain_db = 1.0;
    else gain_db = 20.0 * $log10(units / 8.0);
  end

endmodule
