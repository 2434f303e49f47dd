* Filter resistor value and noise
.lib @LIB@ @CORNER@

* DC VALUE
Vchain chain 0 0.1
@CHAIN@

* NOISE
Inoise 0 noisy dc 0 ac 1
@NOISY@

.control
set num_threads=1
foreach celsius -40 27 105
  set temp=$celsius
  op
  let value=0.1/(-i(vchain))
  echo RESULT value_$celsius $&value
end
set temp=27
noise v(noisy) inoise dec 1 1 10
setplot previous
let density=onoise_spectrum[0]
echo RESULT density $&density
.endc
.end
