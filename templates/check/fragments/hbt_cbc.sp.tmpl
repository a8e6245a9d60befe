  ac lin 1 <<FREQ>> <<FREQ>>
  let const.ibc[k] = imag(i(vc))
  setplot const
  destroy all
