alcitrim rnoise: the noise of one reading in each gear of the resistive range, from .noise
* tia, gear_net and rbuf with IN loaded as in RANGE > 0 (the tia_loop bench's circuit) and
* OUTR loaded by the converter's 5 pF and 2 pF. A reading is OUTR's integrate sample less its
* reset sample; with samples 50 us apart we take their noises as independent: the reading's
* noise is the root sum of OUTR's noise over 1 Hz..100 MHz with rbuf on G(k) (reset) and on
* S (integrate), each a .noise at its own operating point (ngspice has no periodic noise
* analysis, so this is an estimate). Referred to the input through Rf(k): nrd_g<k>_pa.
.include cells/tia.spice
.include cells/tia_gears.spice
.include cells/rbuf.spice
* KLU, which the configuration selects for speed, breaks .noise: this deck keeps Sparse
.option sparse
vvdd vdd 0 {vdd}
* VCM from its buffer: about 1 kOhm and 20 pF; its own noise is booked at the pin (DR6)
vvcm vcm_source 0 1.65
rvcm vcm_source vcm 1k noisy=0
cvcm vcm 0 20p
* IN as in RANGE > 0; the electrode current enters here (1 A of AC for the transfer)
iin 0 in dc 0 ac 1
cel in 0 100p
cin in 0 7p
rsw in v1 2.5k
ccs v1 0 20p
* IN to S: the route, estimated
rroute in s 2
* IB: copies of the bias cell's output mirror sink 2 uA each, noiseless references
iref vdd nb 2u
xmb nb nb 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
xmt ibt nb 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
xmr ibr nb 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
* the range register's outputs at VDD, and RST (rbuf's phase), set for each case below
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 0
ven4 en4 0 0
ven5 en5 0 0
ven6 en6 0 0
ven7 en7 0 0
vhs hs 0 0
vhsb hsb 0 0
vact act 0 {vdd}
vactb actb 0 0
vrst rst 0 {vdd}
vrstb rstb 0 0
xtia vdd 0 vcm s f hs hsb act actb ibt tia
xg vdd 0 s f gs en1 en2 en3 en4 en5 en6 en7 gear_net
xrbuf vdd 0 s gs outr rst rstb act actb ibr rbuf
* force and sense lines, OUTR's load
cwf f 0 18f
cwgs gs 0 110f
coutr outr 0 5p
csmp outr 0 2p
.control
set num_threads=1
let vsupply = @vvdd[dc]
set vsup = "$&vsupply"
foreach g 1 2 3 4 5 6 7
  foreach k 1 2 3 4 5 6 7
    alter ven{$k} dc=0
  end
  alter ven{$g} dc=$vsup
  * HS = 1 on gears 1 to 4, as the register decodes it
  if $g <= 4
    alter vhs dc=$vsup
    alter vhsb dc=0
  else
    alter vhs dc=0
    alter vhsb dc=$vsup
  end
  * reset: rbuf on G(k)
  alter vrst dc=$vsup
  alter vrstb dc=0
  noise v(outr) iin dec 10 1 100meg
  set nreset = "$&onoise_total"
  * integrate: rbuf on S
  alter vrst dc=0
  alter vrstb dc=$vsup
  noise v(outr) iin dec 10 1 100meg
  set nint = "$&onoise_total"
  let rf = 850e3 / sqrt(10)^($g - 1)
  let nrd = sqrt($nreset^2 + $nint^2) / rf * 1e12
  let nr = $nreset * 1e6
  let ni = $nint * 1e6
  echo "out_reset_g{$g}_uv = $&nr"
  echo "out_int_g{$g}_uv = $&ni"
  echo "nrd_g{$g}_pa = $&nrd"
end
.endc
.end
