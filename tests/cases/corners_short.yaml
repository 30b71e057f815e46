# ff_wcs is missing and ss has typical passives
corners:
  tt: {mos: mos_tt, res: res_typ, cap: cap_typ}
  ss: {mos: mos_ss, res: res_typ, cap: cap_typ}
  ff: {mos: mos_ff, res: res_bcs, cap: cap_bcs}
  sf: {mos: mos_sf, res: res_typ, cap: cap_typ}
  fs: {mos: mos_fs, res: res_typ, cap: cap_typ}
  ss_bcs: {mos: mos_ss, res: res_bcs, cap: cap_bcs}
