`include "disciplines.vams"

module wavrel_section(vdd, vss, in, out, trim7, trim6, trim5, trim4, trim3, trim2, trim1, trim0, q1, q0, osc_en, osc);
    inout vdd, vss, in, out, osc;
    input trim7, trim6, trim5, trim4, trim3, trim2, trim1, trim0, q1, q0, osc_en;
    electrical vdd, vss, in, out, trim7, trim6, trim5, trim4, trim3, trim2, trim1, trim0, q1, q0, osc_en, osc;
endmodule
