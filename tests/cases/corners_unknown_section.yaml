# mos_tf is no section of cornerMOSlv.lib
corners:
  tt: {mos: mos_tf, res: res_typ, cap: cap_typ}
