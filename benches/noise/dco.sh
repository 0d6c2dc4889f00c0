# DCO UNDER TEST
# Sourced by benches/noise.sh. Every line that depends on the header's code ports is in this file.

# Stage 2 of the ring is probed, since stage 0 also drives the output buffer.
stage=xdco.xs2
declare -A stage_ports=([in]=ph1 [out]=ph2 [vddr]=xdco.vddr [vss]=0)

# One static source and kit inverter a code line, each source holding the complement of its bit.
code_lines() {
  local band=$1 fine=$2 bit
  line() {
    local level='{vdd}'
    [ "$2" -eq 1 ] && level=0
    echo "Vn_$1 n_$1 0 $level"
    echo "Xl_$1 n_$1 $1 vddi 0 noise_codeline"
  }
  echo ".subckt noise_codeline in out vddi vss"
  echo "Xinv vss vddi in out INVx1_ASAP7_75t_SL"
  echo "Cw_out out vss {1f*wire*cscale}"
  echo ".ends"
  line dco_en 1
  line bias_en 1
  line dith 0
  for bit in 4 3 2 1 0; do line "coarse$bit" $(((band >> bit) & 1)); done
  for bit in 9 8 7 6 5 4 3 2 1 0; do line "fine$bit" $(((fine >> bit) & 1)); done
}

code_ports="coarse4 coarse3 coarse2 coarse1 coarse0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith"

# Running DCO: dco_lines BAND FINE
# The DCO has its own supply, so i(vdco) is the ring and header alone. The output buffer is left out
# to halve the run time. Its coupling capacitor loads ph0 with about 0.23 fF, which Cbuf keeps.
dco_lines() {
  echo "Vana vdd 0 {vdd}"
  echo "Vdco vdd_dco 0 {vdd}"
  echo "Vif vddi 0 {vdd}"
  code_lines "$1" "$2"
  echo "Xdco vdd_dco 0 dco_en $code_ports vbias ph4 ph3 ph2 ph1 ph0 dco"
  echo "Xbias vdd 0 bias_en vbias bias"
  echo "Cbuf ph0 0 {0.23f*cscale}"
}

# Header alone with vddr held by Vring: header_lines BAND FINE VDDR [VBIAS]
# With VBIAS, a noiseless source replaces the bias reference.
header_lines() {
  echo "Vana vdd 0 {vdd}"
  echo "Vif vddi 0 {vdd}"
  code_lines "$1" "$2"
  echo "Xdac vdd vddr dco_en $code_ports vbias dco_dac"
  echo "Vring vddr 0 $3 ac 1"
  if [ -n "${4:-}" ]; then
    echo "Vbias vbias 0 $4"
  else
    echo "Xbias vdd 0 bias_en vbias bias"
  fi
}
