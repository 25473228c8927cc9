* Supply ripple node by node
.include header.spice
.include cells.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/integrator2.spice
.include spice/integrator3.spice
.include spice/integrator4.spice
.include spice/integrator5.spice
.include spice/ladder_filter.spice
.include hint.nodeset
.param code=15

.include benches/fixture.inc
.include benches/idle.inc
.options method=gear reltol=1e-4

* add unit differential currents, AC only
* They come after the filter, so every mismatch draw stays with its device.
iinj1 xdut.n1p xdut.n1n dc 0 ac 0
iinj2 xdut.n2p xdut.n2n dc 0 ac 0
iinj3 xdut.n3p xdut.n3n dc 0 ac 0
iinj4 xdut.n4p xdut.n4n dc 0 ac 0
iinj5 outp outn dc 0 ac 0

.control
* measure the signal gain
alter vsignal1p acmag=0.5
alter vsignal1n acmag=0.5
ac lin 1 10e6 10e6
let signal = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
set first = "$curplot"

* measure the supply ripple at every node
alter vsignal1p acmag=0
alter vsignal1n acmag=0
alter vdda acmag=1
ac lin 1 10e6 10e6
let psrr = db({$first}.signal / mag(v(outp) - v(outn)))
echo "psrr_db = $&psrr"
let vd1 = v(xdut.n1p) - v(xdut.n1n)
let vc1 = (v(xdut.n1p) + v(xdut.n1n)) / 2
let vd2 = v(xdut.n2p) - v(xdut.n2n)
let vc2 = (v(xdut.n2p) + v(xdut.n2n)) / 2
let vd3 = v(xdut.n3p) - v(xdut.n3n)
let vc3 = (v(xdut.n3p) + v(xdut.n3n)) / 2
let vd4 = v(xdut.n4p) - v(xdut.n4n)
let vc4 = (v(xdut.n4p) + v(xdut.n4n)) / 2
let vd5 = v(outp) - v(outn)
let vc5 = (v(outp) + v(outn)) / 2
foreach node 1 2 3 4 5
  let vd = vd$node
  let vc = vc$node
  let vdr = real(vd)
  let vdi = imag(vd)
  let vcr = real(vc)
  let vci = imag(vc)
  echo "supply node $node vd $&vdr $&vdi vc $&vcr $&vci"
end
foreach net vbn vbnc vbpc xnode1.vcmfb xnode2.vcmfb xnode3.vcmfb xnode4.vcmfb xnode5.vcmfb xnode1.vcmfb_slow xnode5.vcmfb_slow
  let vx = v(xdut.$net)
  let vxr = real(vx)
  let vxi = imag(vx)
  echo "supply $net $&vxr $&vxi"
end
alter vdda acmag=0

* inject a unit differential current at each node in turn
foreach source 1 2 3 4 5
  alter iinj$source acmag=1
  ac lin 1 10e6 10e6
  let vd1 = v(xdut.n1p) - v(xdut.n1n)
  let vd2 = v(xdut.n2p) - v(xdut.n2n)
  let vd3 = v(xdut.n3p) - v(xdut.n3n)
  let vd4 = v(xdut.n4p) - v(xdut.n4n)
  let vd5 = v(outp) - v(outn)
  foreach node 1 2 3 4 5
    let vdr = real(vd$node)
    let vdi = imag(vd$node)
    echo "inject $source node $node vd $&vdr $&vdi"
  end
  alter iinj$source acmag=0
end
.endc
.end
