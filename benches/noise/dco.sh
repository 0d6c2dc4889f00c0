# DCO UNDER TEST
# Sourced by benches/noise.sh. Every line that depends on the header's code ports is in this file.

# Stage 2 of the ring is probed, since stage 0 also drives the output buffer.
stage=xdco.xs2
declare -A stage_ports=([in]=ph1 [out]=ph2 [vddr]=xdco.vddr [vss]=0)

# HEADER LINES
# Every code line holds one level, so each is a DC source through 2 kohm, about the output resistance of the kit
# inverter that drives it in the loop deck, as in the DCO sweep. 190 kit inverters would cost more CPU time than the
# ring. The enables keep their kit inverters. The proportional bank and the dither cell are off.
code_ports=""
for ((i = 0; i < 31; i++)); do code_ports+="ct$i "; done
for ((i = 0; i < 127; i++)); do code_ports+="fc$i "; done
code_ports+="dith"
for ((i = 0; i < 32; i++)); do code_ports+=" pp$i"; done

# level LINE BAND FINE gives 1 when the line is high. A static code holds whole fine cells, fine[9:3], since the
# three lower bits only reach the header through the dither.
code_level() {
  case $1 in
    ct*) (( ${1#ct} < $2 )) && echo 1 || echo 0 ;;
    fc*) (( ${1#fc} < $3 / 8 )) && echo 1 || echo 0 ;;
    *) echo 0 ;;
  esac
}

# line_drive[LINE] = COUNT drives LINE as COUNT lines, where it carries the gates of a merged group of header cells
declare -A line_drive=()
code_lines() {
  local band=$1 fine=$2 line
  echo ".subckt noise_codeline in out vddi vss"
  echo "Xinv vss vddi in out INVx1_ASAP7_75t_SL"
  echo "Cw_out out vss {1f*wire*cscale}"
  echo ".ends"
  for line in dco_en bias_en; do
    echo "Vn_$line n_$line 0 0"
    echo "Xl_$line n_$line $line vddi 0 noise_codeline"
  done
  for line in $code_ports; do
    echo "Vs_$line s_$line 0 {$(code_level "$line" "$band" "$fine")*vdd}"
    if [ -n "${line_drive[$line]:-}" ]; then
      echo "Rs_$line s_$line $line {2k*rscale/${line_drive[$line]}}"
      echo "Cw_$line $line 0 {${line_drive[$line]}*1f*wire*cscale}"
    else
      echo "Rs_$line s_$line $line {2k*rscale}"
      echo "Cw_$line $line 0 {1f*wire*cscale}"
    fi
  done
}

# an instance line folded to the deck's width
folded() { echo "$1" | fold -s -w 118 | sed '2,$s/^/+ /'; }

# Running DCO: dco_lines BAND FINE
# The DCO has its own supply, so i(vdco) is the ring and header alone. The output buffer is left out
# to halve the run time. Its coupling capacitor loads ph0 with about 0.23 fF, which Cbuf keeps.
dco_lines() {
  echo "Vana vdd 0 {vdd}"
  echo "Vdco vdd_dco 0 {vdd}"
  echo "Vif vddi 0 {vdd}"
  code_lines "$1" "$2"
  folded "Xdco vdd_dco 0 dco_en $code_ports vbias ph4 ph3 ph2 ph1 ph0 dco"
  echo "Xbias vdd 0 bias_en vbias bias"
  echo "Cbuf ph0 0 {0.23f*cscale}"
}

# Header alone with vddr held by Vring: header_lines BAND FINE VDDR [VBIAS]
# With VBIAS, a noiseless source replaces the bias reference.
header_lines() {
  echo "Vana vdd 0 {vdd}"
  echo "Vif vddi 0 {vdd}"
  code_lines "$1" "$2"
  folded "Xdac vdd vddr dco_en $code_ports vbias dco_dac"
  echo "Vring vddr 0 $3 ac 1"
  if [ -n "${4:-}" ]; then
    echo "Vbias vbias 0 $4"
  else
    echo "Xbias vdd 0 bias_en vbias bias"
  fi
}
