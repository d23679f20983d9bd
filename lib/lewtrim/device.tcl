# One npn13G2 biased at a set collector current and VCE, open at RF on both ports
namespace eval ::lewtrim::device {}

# Base and collector are fed through 1 H chokes, which are noiseless and open from 1 GHz up, so
# both ports look into the device alone. The emitter current is forced and the emitter is
# grounded at RF by 1 F, because a fixed VBE runs away thermally at the upper currents.
# The collector feed follows the emitter so that VCE stays at its set value.
proc ::lewtrim::device::fixture {nx vce} {
    return [join [list \
        "Xq c b e 0 npn13G2 Nx=$nx" \
        "Vb bfeed 0 dc 1.0" \
        "Lb bfeed b 1" \
        "Ie e 0 dc 1e-3" \
        "Ce e 0 1" \
        "Ec cfollow 0 e 0 1" \
        "Vce cfeed cfollow dc $vce" \
        "Lc cfeed c 1"] \n]
}

# Control lines that scale the emitter current until IC meets its target within 0.1%. A bias
# that does not converge in the given count of steps prints bias_failed, which the reader refuses.
proc ::lewtrim::device::bias {ic {steps 12}} {
    return [join [list \
        "let ie = $ic * 1.01" \
        "let ic_target = $ic" \
        "let step = 0" \
        "let converged = 0" \
        "while step lt $steps" \
        "  alter ie dc = \$&ie" \
        "  op" \
        "  let ic = -i(vce)" \
        "  if ic gt 0" \
        "    let converged = abs(ic / ic_target - 1) lt 1e-3" \
        "    let ie = ie * ic_target / ic" \
        "  else" \
        "    let ie = ie * 2" \
        "  end" \
        "  if converged" \
        "    break" \
        "  end" \
        "  let step = step + 1" \
        "end" \
        "if converged eq 0" \
        "  echo bias_failed = yes" \
        "end" \
        "alter ie dc = \$&ie" \
        "op" \
        "let ic_bias = -i(vce)" \
        "let ib_bias = -i(vb)" \
        "let vbe_bias = v(b) - v(e)" \
        "let vce_bias = v(c) - v(e)" \
        "print ic_bias ib_bias vbe_bias vce_bias"] \n]
}
