`include "disciplines.vams"

// each evaluation is one newton iterate of the deck
module newton_probe(p0, p1, p2, p3, p4, p5, p6, p7);
inout p0, p1, p2, p3, p4, p5, p6, p7;
electrical p0, p1, p2, p3, p4, p5, p6, p7;
parameter real start = 0;

analog begin
    if ($abstime > start)
        $strobe("%g ps: %g %g %g %g %g %g %g %g", ($abstime - start) * 1e12,
                V(p0), V(p1), V(p2), V(p3), V(p4), V(p5), V(p6), V(p7));
end
endmodule
