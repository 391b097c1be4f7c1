/* the part of the routed case under delay/, as Yosys writes it */

(* keep_hierarchy =  1  *)
module part(A, Y);
  input A;
  wire A;
  output Y;
  wire Y;
  wire \line[0].tap ;
  wire \line[0].out ;
  cell_and _1_ (
    .A(A),
    .X(\line[0].tap )
  );
  (* keep = 32'd1 *)
  cell_delay \line[0].element  (
    .A(\line[0].tap ),
    .X(\line[0].out )
  );
  cell_and _2_ (
    .A(\line[0].out ),
    .X(Y)
  );
endmodule

module tiny(A, Y);
  input A;
  output [1:0] Y;
  part delay (
    .A(A),
    .Y(Y[1])
  );
  cell_inv top_inv (
    .A(A),
    .Y(Y[0])
  );
endmodule
