* Rm netlist against the kit device
.lib @LIB@ @CORNER@
.include @KIT@
.include @NETLIST@

* DC VALUE
Vkit kit 0 0.1
Xkit kit 0 0 tupref_rm_kit
Vnet net 0 0.1
Xnet net 0 0 tupref_rm

* NOISE
Inoise 0 noisy dc 0 ac 1
Xnoisy noisy 0 0 tupref_rm

.control
set num_threads=1
foreach celsius -40 27 105
  set temp=$celsius
  op
  let kit=0.1/(-i(vkit))
  let net=0.1/(-i(vnet))
  echo RESULT kit_$celsius $&kit
  echo RESULT net_$celsius $&net
end
set temp=27
noise v(noisy) inoise dec 1 1 10
setplot previous
let density=onoise_spectrum[0]
echo RESULT density $&density
.endc
.end
