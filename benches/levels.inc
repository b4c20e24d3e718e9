.control
* INPUT: conversion c's level vin[c] from 10 ns into its clock 12, where both sets reset and the
* OTA is held: a step on VIN while a set samples OUT couples into it
let pwp = vector(2 + 4 * nconv)
let pwn = vector(2 + 4 * nconv)
let pwp[1] = 0.9
let pwn[1] = 0.9
let c = 0
while c < nconv
  let tq = tc0 + (nidle + nper * c) * tclk + 10n
  let vq = vin[c]
  let pwp[2 + 4 * c] = tq
  let pwp[3 + 4 * c] = pwp[1 + 4 * c]
  let pwp[4 + 4 * c] = tq + 1n
  let pwp[5 + 4 * c] = 0.9 + vq / 2
  let pwn[2 + 4 * c] = tq
  let pwn[3 + 4 * c] = pwn[1 + 4 * c]
  let pwn[4 + 4 * c] = tq + 1n
  let pwn[5 + 4 * c] = 0.9 - vq / 2
  let c = c + 1
end
alter @vips[pwl] = pwp
alter @vins[pwl] = pwn
* PH2E of clock jlast - 1 falls just after CLK's next rise
let tstop = tc0 + jlast * tclk + 10n
.endc
