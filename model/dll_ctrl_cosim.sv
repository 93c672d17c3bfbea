// dll_ctrl_cosim.sv  dll_ctrl packed into vectors for d_cosim
// =============================================================================
`timescale 1ps / 1ps

module dll_ctrl_cosim (
    input  logic [17:0] pins_in,
    output logic [26:0] pins_out
);

  dll_ctrl ctrl (
      .clk           (pins_in[0]),
      .rst_n         (pins_in[1]),
      .early         (pins_in[2]),
      .late          (pins_in[3]),
      .srch          (pins_in[4]),
      .ref_lost      (pins_in[5]),
      .cfg_mode      (pins_in[6]),
      .cfg_out_en    (pins_in[7]),
      .cfg_code_ovr  (pins_in[8]),
      .cfg_code      (pins_in[12:9]),
      .cfg_trim_ovr  (pins_in[13]),
      .cfg_trim      (pins_in[16:14]),
      .cfg_restart   (pins_in[17]),
      .code          (pins_out[3:0]),
      .trim          (pins_out[6:4]),
      .preset        (pins_out[7]),
      .run           (pins_out[8]),
      .pat           (pins_out[9]),
      .rq            (pins_out[10]),
      .m4            (pins_out[11]),
      .en            (pins_out[12]),
      .state         (pins_out[15:13]),
      .locked        (pins_out[16]),
      .search_failed (pins_out[17]),
      .busy          (pins_out[18]),
      .lol_count     (pins_out[26:19])
  );

endmodule
