.control
* READS of the conversions' clocks 0-11 before jlast: the residue 0.2 ns before PH2E falls, where
* the next set samples, and 55 ns after PH2 rises; the decision from the amplifying set's
* reference switches; the output common mode
let vhalf = vsup / 2
let vd = v(xadc.outp) - v(xadc.outn)
let vcm_w = (v(xadc.outp) + v(xadc.outn)) / 2 - v(vcm)
let nfail = 0
let res = 0 * vector(12 * nconv)
let r55 = 0 * vector(12 * nconv)
let dec = 0 * vector(12 * nconv)
let ocm = 0 * vector(12 * nconv)
let j = nidle
while j < jlast
  let n = nseq[j]
  let c = conv[j]
  if (n > -0.5) & (n < 12)
    let tb = tc0 + j * tclk
    let tdf = tb + 63n
    let tdr = tb + 30n
    let tf = -1
    let t2 = -1
    meas tran tf when v(xadc.ph2e)=$&vhalf fall=1 td=$&tdf
    meas tran t2 when v(xadc.ph2)=$&vhalf rise=1 td=$&tdr
    let vfin = 1e9
    let v55 = 1e9
    let vcx = 1e9
    let rp = 0
    let rn = 0
    if (tf > 0) & (t2 > 0)
      let tread = tf - 0.2n
      let t55 = t2 + 55n
      meas tran vfin find vd at=$&tread
      meas tran v55 find vd at=$&t55
      meas tran vcx find vcm_w at=$&tread
      if n > 0.5
        let odd = n - 2 * floor(n / 2)
        if odd > 0.5
          meas tran rp find v(xadc.b_refp) at=$&tread
          meas tran rn find v(xadc.b_refn) at=$&tread
        else
          meas tran rp find v(xadc.a_refp) at=$&tread
          meas tran rn find v(xadc.a_refn) at=$&tread
        end
        * exactly one reference switch on
        if ((rp > vhalf) & (rn > vhalf)) | ((rp < vhalf) & (rn < vhalf))
          let nfail = nfail + 1
          echo "reads: clock $&n of conversion $&c has no single reference switch on"
        end
      end
    end
    if (vfin > 1e8) | (v55 > 1e8) | (vcx > 1e8)
      let nfail = nfail + 1
      echo "reads: clock $&n of conversion $&c not read"
    end
    let res[12 * c + n] = vfin
    let r55[12 * c + n] = v55
    let ocm[12 * c + n] = vcx
    if rp > vhalf
      let dec[12 * c + n] = 1
    end
  end
  let j = j + 1
end
.endc
