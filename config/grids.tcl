# Written by 'bin/alcorn refine'; index vectors in ns and pF. Delay and
# slew vectors are kept per cell for the process family, constraint
# vectors per cell and corner with the run that made them.
set sg13g2_dfrbp_1 {
    delay {
        {0.0186 0.0966 0.1353 0.174 0.2517 0.3294 0.4851 0.6408 0.9519 1.263 1.8852 2.5074}
        {0.001 0.0066 0.0122 0.0234 0.039 0.0648 0.108 0.18 0.3}
    }
}
set sg13g2_dfrbp_1/fast_1p32V_125C {
    pulse {
        {0.0186 0.053165 0.08773 0.139572 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 2.6 ps at RESET_B_low at 1.436 ns (bin/alcorn refine sg13g2_dfrbp_1 fast_1p32V_125C, 2026-12-22)}
    }
}
set sg13g2_dfrbp_1/fast_1p32V_m40C {
    pulse {
        {0.0186 0.053165 0.08773 0.139572 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown 2 times against 3.5 ps, worst probe 2.9 ps at RESET_B_low at 1.436 ns (bin/alcorn refine sg13g2_dfrbp_1 fast_1p32V_m40C, 2026-12-21)}
    }
}
set sg13g2_dfrbp_1/fast_1p65V_125C {
    pulse {
        {0.0186 0.08773 0.191415 0.2951 0.46795 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 2.2 ps at RESET_B_low at 0.139572 ns (bin/alcorn refine sg13g2_dfrbp_1 fast_1p65V_125C, 2026-12-22)}
    }
}
set sg13g2_dfrbp_1/fast_1p65V_m40C {
    pulse {
        {0.0186 0.08773 0.191415 0.2951 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 3.4 ps at RESET_B_low at 0.46795 ns (bin/alcorn refine sg13g2_dfrbp_1 fast_1p65V_m40C, 2026-12-21)}
    }
}
set sg13g2_dfrbp_1/slow_1p08V_125C {
    hold_rise {
        {0.0186 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.1272 2.5074}
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.1272 2.5074}
    }
    run {
        {hold_rise: grown once against 3.5 ps, worst probe 3.3 ps at 0.76185 1.2805 ns (bin/alcorn refine sg13g2_dfrbp_1 slow_1p08V_125C, 2026-12-20)}
        {pulse: grown 2 times against 3.5 ps, worst probe 3.5 ps at RESET_B_low at 0.381525 ns (bin/alcorn refine sg13g2_dfrbp_1 slow_1p08V_125C, 2026-12-21)}
    }
    pulse {
        {0.0186 0.08773 0.139572 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.1272 2.5074}
    }
}
set sg13g2_dfrbp_1/slow_1p08V_m40C {
    pulse {
        {0.0186 0.053165 0.08773 0.139572 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.1272 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 3.2 ps at RESET_B_low at 0.381525 ns (bin/alcorn refine sg13g2_dfrbp_1 slow_1p08V_m40C, 2026-12-22)}
    }
}
set sg13g2_dfrbp_1/slow_1p35V_125C {
    pulse {
        {0.0186 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 3.4 ps at RESET_B_low at 1.436 ns (bin/alcorn refine sg13g2_dfrbp_1 slow_1p35V_125C, 2026-12-21)}
    }
}
set sg13g2_dfrbp_1/slow_1p35V_m40C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 3.4 ps at RESET_B_low at 2.1272 ns (bin/alcorn refine sg13g2_dfrbp_1 slow_1p35V_m40C, 2026-12-22)}
    }
}
set sg13g2_dfrbp_1/typ_1p20V_125C {
    pulse {
        {0.0186 0.053165 0.08773 0.139572 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 3.0 ps at RESET_B_low at 2.1272 ns (bin/alcorn refine sg13g2_dfrbp_1 typ_1p20V_125C, 2026-12-21)}
    }
}
set sg13g2_dfrbp_1/typ_1p20V_25C {
    hold_rise {
        {0.0186 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.1272 2.5074}
        {0.0186 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.1272 2.5074}
    }
    run {
        {hold_rise: grown once against 3.5 ps, worst probe 2.8 ps at 0.554375 0.76185 ns (bin/alcorn refine sg13g2_dfrbp_1 typ_1p20V_25C, 2026-12-20)}
        {pulse: grown 2 times against 3.5 ps, worst probe 3.4 ps at RESET_B_low at 2.1272 ns (bin/alcorn refine sg13g2_dfrbp_1 typ_1p20V_25C, 2026-12-21)}
    }
    pulse {
        {0.0186 0.053165 0.08773 0.139572 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.5074}
    }
}
set sg13g2_dfrbp_1/typ_1p20V_m40C {
    pulse {
        {0.0186 0.053165 0.08773 0.139572 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.1272 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 2.9 ps at RESET_B_low at 0.381525 ns (bin/alcorn refine sg13g2_dfrbp_1 typ_1p20V_m40C, 2026-12-21)}
    }
}
set sg13g2_dfrbp_1/typ_1p50V_125C {
    setup_rise {
        {0.0186 0.053165 0.08773 0.2951 0.6408 1.125 1.747 2.5074}
        {0.0186 0.08773 0.191415 0.2951 0.6408 1.125 1.747 2.5074}
    }
    run {
        {setup_rise: grown once against 3.5 ps, worst probe 3.1 ps at 0.46795 0.08773 ns (bin/alcorn refine sg13g2_dfrbp_1 typ_1p50V_125C, 2026-12-20)}
        {setup_fall: grown once against 3.5 ps, worst probe 3.4 ps at 0.46795 0.191415 ns (bin/alcorn refine sg13g2_dfrbp_1 typ_1p50V_125C, 2026-12-20)}
        {hold_rise: grown once against 3.5 ps, worst probe 3.3 ps at 0.8829 0.8829 ns (bin/alcorn refine sg13g2_dfrbp_1 typ_1p50V_125C, 2026-12-20)}
        {hold_fall: grown once against 3.5 ps, worst probe 3.1 ps at 0.46795 0.2951 ns (bin/alcorn refine sg13g2_dfrbp_1 typ_1p50V_125C, 2026-12-20)}
        {recovery_rise: grown once against 3.5 ps, worst probe 1.8 ps at 0.08773 0.053165 ns (bin/alcorn refine sg13g2_dfrbp_1 typ_1p50V_125C, 2026-12-20)}
        {removal_rise: kept as started against 3.5 ps, worst probe 2.0 ps at 0.053165 0.191415 ns (bin/alcorn refine sg13g2_dfrbp_1 typ_1p50V_125C, 2026-12-20)}
    }
    setup_fall {
        {0.0186 0.08773 0.2951 0.6408 1.125 1.747 2.5074}
        {0.0186 0.08773 0.191415 0.2951 0.6408 1.125 1.747 2.5074}
    }
    hold_rise {
        {0.0186 0.08773 0.191415 0.2951 0.46795 0.6408 1.125 1.747 2.5074}
        {0.0186 0.08773 0.2951 0.46795 0.6408 1.125 1.747 2.5074}
    }
    hold_fall {
        {0.0186 0.08773 0.191415 0.2951 0.6408 1.125 1.747 2.5074}
        {0.0186 0.08773 0.2951 0.6408 1.125 1.747 2.5074}
    }
    recovery_rise {
        {0.0186 0.053165 0.08773 0.2951 0.6408 1.125 1.747 2.5074}
        {0.0186 0.08773 0.191415 0.2951 0.6408 1.125 1.747 2.5074}
    }
    removal_rise {
        {0.0186 0.08773 0.2951 0.6408 1.125 1.747 2.5074}
        {0.0186 0.08773 0.2951 0.6408 1.125 1.747 2.5074}
    }
}
set sg13g2_dfrbp_1/typ_1p50V_25C {
    setup_rise {
        {0.0186 0.08773 0.2951 0.46795 0.6408 1.125 1.747 2.5074}
        {0.0186 0.08773 0.191415 0.2951 0.6408 1.125 1.747 2.5074}
    }
    run {
        {setup_rise: grown once against 3.5 ps, worst probe 3.3 ps at 0.191415 0.6408 ns (bin/alcorn refine sg13g2_dfrbp_1 typ_1p50V_25C, 2026-12-20)}
        {setup_fall: grown once against 3.5 ps, worst probe 3.0 ps at 0.191415 0.08773 ns (bin/alcorn refine sg13g2_dfrbp_1 typ_1p50V_25C, 2026-12-20)}
        {hold_rise: grown once against 3.5 ps, worst probe 2.8 ps at 2.1272 1.436 ns (bin/alcorn refine sg13g2_dfrbp_1 typ_1p50V_25C, 2026-12-20)}
        {hold_fall: grown once against 3.5 ps, worst probe 3.3 ps at 0.46795 0.6408 ns (bin/alcorn refine sg13g2_dfrbp_1 typ_1p50V_25C, 2026-12-20)}
        {recovery_rise: kept as started against 3.5 ps, worst probe 3.4 ps at 1.125 0.191415 ns (bin/alcorn refine sg13g2_dfrbp_1 typ_1p50V_25C, 2026-12-20)}
        {removal_rise: kept as started against 3.5 ps, worst probe 2.5 ps at 0.191415 0.08773 ns (bin/alcorn refine sg13g2_dfrbp_1 typ_1p50V_25C, 2026-12-20)}
    }
    setup_fall {
        {0.0186 0.08773 0.2951 0.46795 0.6408 1.125 1.747 2.5074}
        {0.0186 0.08773 0.191415 0.2951 0.6408 1.125 1.747 2.5074}
    }
    hold_rise {
        {0.0186 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.747 2.5074}
        {0.0186 0.08773 0.2951 0.46795 0.6408 0.8829 1.125 1.747 2.5074}
    }
    hold_fall {
        {0.0186 0.08773 0.191415 0.2951 0.6408 1.125 1.747 2.5074}
        {0.0186 0.08773 0.2951 0.6408 1.125 1.747 2.5074}
    }
    recovery_rise {
        {0.0186 0.08773 0.2951 0.6408 1.125 1.747 2.5074}
        {0.0186 0.08773 0.2951 0.6408 1.125 1.747 2.5074}
    }
    removal_rise {
        {0.0186 0.08773 0.2951 0.6408 1.125 1.747 2.5074}
        {0.0186 0.08773 0.2951 0.6408 1.125 1.747 2.5074}
    }
}
set sg13g2_dfrbp_2/fast_1p32V_125C {
    pulse {
        {0.0186 0.08773 0.139572 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 2.2 ps at CLK_high at 1.436 ns (bin/alcorn refine sg13g2_dfrbp_2 fast_1p32V_125C, 2026-12-22)}
    }
}
set sg13g2_dfrbp_2/fast_1p32V_m40C {
    pulse {
        {0.0186 0.08773 0.139572 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown 2 times against 3.5 ps, worst probe 3.2 ps at CLK_low at 0.053165 ns (bin/alcorn refine sg13g2_dfrbp_2 fast_1p32V_m40C, 2026-12-21)}
    }
}
set sg13g2_dfrbp_2/fast_1p65V_125C {
    pulse {
        {0.0186 0.08773 0.191415 0.2951 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 3.3 ps at RESET_B_low at 0.46795 ns (bin/alcorn refine sg13g2_dfrbp_2 fast_1p65V_125C, 2026-12-22)}
    }
}
set sg13g2_dfrbp_2/fast_1p65V_m40C {
    pulse {
        {0.0186 0.08773 0.191415 0.2951 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 3.2 ps at RESET_B_low at 0.46795 ns (bin/alcorn refine sg13g2_dfrbp_2 fast_1p65V_m40C, 2026-12-21)}
    }
}
set sg13g2_dfrbp_2/slow_1p08V_125C {
    pulse {
        {0.0186 0.08773 0.139572 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.1272 2.5074}
    }
    run {
        {pulse: grown 2 times against 3.5 ps, worst probe 3.3 ps at RESET_B_low at 0.381525 ns (bin/alcorn refine sg13g2_dfrbp_2 slow_1p08V_125C, 2026-12-21)}
    }
}
set sg13g2_dfrbp_2/slow_1p08V_m40C {
    pulse {
        {0.0186 0.08773 0.139572 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.1272 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 3.1 ps at CLK_low at 0.165494 ns (bin/alcorn refine sg13g2_dfrbp_2 slow_1p08V_m40C, 2026-12-22)}
    }
}
set sg13g2_dfrbp_2/slow_1p35V_125C {
    pulse {
        {0.0186 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 3.4 ps at RESET_B_low at 1.436 ns (bin/alcorn refine sg13g2_dfrbp_2 slow_1p35V_125C, 2026-12-21)}
    }
}
set sg13g2_dfrbp_2/slow_1p35V_m40C {
    pulse {
        {0.0186 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.1272 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 2.8 ps at RESET_B_low at 0.381525 ns (bin/alcorn refine sg13g2_dfrbp_2 slow_1p35V_m40C, 2026-12-22)}
    }
}
set sg13g2_dfrbp_2/typ_1p20V_125C {
    pulse {
        {0.0186 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 2.9 ps at RESET_B_low at 2.1272 ns (bin/alcorn refine sg13g2_dfrbp_2 typ_1p20V_125C, 2026-12-21)}
    }
}
set sg13g2_dfrbp_2/typ_1p20V_25C {
    pulse {
        {0.0186 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 3.2 ps at CLK_high at 2.1272 ns (bin/alcorn refine sg13g2_dfrbp_2 typ_1p20V_25C, 2026-12-21)}
    }
}
set sg13g2_dfrbp_2/typ_1p20V_m40C {
    pulse {
        {0.0186 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.1272 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 3.5 ps at CLK_low at 0.139572 ns (bin/alcorn refine sg13g2_dfrbp_2 typ_1p20V_m40C, 2026-12-21)}
    }
}
set sg13g2_dfrbp_2/typ_1p50V_125C {
    pulse {
        {0.0186 0.08773 0.191415 0.2951 0.46795 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 3.3 ps at RESET_B_low at 0.8829 ns (bin/alcorn refine sg13g2_dfrbp_2 typ_1p50V_125C, 2026-12-21)}
    }
}
set sg13g2_dfrbp_2/typ_1p50V_m40C {
    pulse {
        {0.0186 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 3.3 ps at CLK_low at 0.053165 ns (bin/alcorn refine sg13g2_dfrbp_2 typ_1p50V_m40C, 2026-12-21)}
    }
}
set sg13g2_dlhq_1/fast_1p32V_125C {
    pulse {
        {0.0186 0.08773 0.191415 0.2951 0.46795 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 3.1 ps at GATE_high at 0.8829 ns (bin/alcorn refine sg13g2_dlhq_1 fast_1p32V_125C, 2026-12-22)}
    }
}
set sg13g2_dlhq_1/fast_1p32V_m40C {
    pulse {
        {0.0186 0.08773 0.191415 0.2951 0.46795 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 3.3 ps at GATE_high at 0.8829 ns (bin/alcorn refine sg13g2_dlhq_1 fast_1p32V_m40C, 2026-12-21)}
    }
}
set sg13g2_dlhq_1/fast_1p65V_125C {
    pulse {
        {0.0186 0.08773 0.191415 0.2951 0.46795 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 2.3 ps at GATE_high at 0.8829 ns (bin/alcorn refine sg13g2_dlhq_1 fast_1p65V_125C, 2026-12-22)}
    }
}
set sg13g2_dlhq_1/fast_1p65V_m40C {
    pulse {
        {0.0186 0.08773 0.191415 0.2951 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 3.2 ps at GATE_high at 0.46795 ns (bin/alcorn refine sg13g2_dlhq_1 fast_1p65V_m40C, 2026-12-21)}
    }
}
set sg13g2_dlhq_1/slow_1p08V_125C {
    pulse {
        {0.0186 0.053165 0.08773 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.1272 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 2.9 ps at GATE_high at 0.191415 ns (bin/alcorn refine sg13g2_dlhq_1 slow_1p08V_125C, 2026-12-21)}
    }
}
set sg13g2_dlhq_1/slow_1p08V_m40C {
    pulse {
        {0.0186 0.053165 0.08773 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.1272 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 2.7 ps at GATE_high at 0.381525 ns (bin/alcorn refine sg13g2_dlhq_1 slow_1p08V_m40C, 2026-12-22)}
    }
}
set sg13g2_dlhq_1/slow_1p35V_125C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 3.1 ps at GATE_high at 1.436 ns (bin/alcorn refine sg13g2_dlhq_1 slow_1p35V_125C, 2026-12-21)}
    }
}
set sg13g2_dlhq_1/slow_1p35V_m40C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 3.1 ps at GATE_high at 2.1272 ns (bin/alcorn refine sg13g2_dlhq_1 slow_1p35V_m40C, 2026-12-22)}
    }
}
set sg13g2_dlhq_1/typ_1p20V_125C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 2.6 ps at GATE_high at 2.1272 ns (bin/alcorn refine sg13g2_dlhq_1 typ_1p20V_125C, 2026-12-21)}
    }
}
set sg13g2_dlhq_1/typ_1p20V_25C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 2.9 ps at GATE_high at 2.1272 ns (bin/alcorn refine sg13g2_dlhq_1 typ_1p20V_25C, 2026-12-21)}
    }
}
set sg13g2_dlhq_1/typ_1p20V_m40C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 3.2 ps at GATE_high at 2.1272 ns (bin/alcorn refine sg13g2_dlhq_1 typ_1p20V_m40C, 2026-12-21)}
    }
}
set sg13g2_dlhq_1/typ_1p50V_125C {
    pulse {
        {0.0186 0.08773 0.191415 0.2951 0.46795 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 2.9 ps at GATE_high at 0.8829 ns (bin/alcorn refine sg13g2_dlhq_1 typ_1p50V_125C, 2026-12-21)}
    }
}
set sg13g2_dlhq_1/typ_1p50V_m40C {
    pulse {
        {0.0186 0.08773 0.191415 0.2951 0.46795 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 3.1 ps at GATE_high at 0.8829 ns (bin/alcorn refine sg13g2_dlhq_1 typ_1p50V_m40C, 2026-12-21)}
    }
}
set sg13g2_dllrq_1/fast_1p32V_125C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 2.3 ps at RESET_B_low at 0.8829 ns (bin/alcorn refine sg13g2_dllrq_1 fast_1p32V_125C, 2026-12-22)}
    }
}
set sg13g2_dllrq_1/fast_1p32V_m40C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 2.7 ps at RESET_B_low at 0.8829 ns (bin/alcorn refine sg13g2_dllrq_1 fast_1p32V_m40C, 2026-12-21)}
    }
}
set sg13g2_dllrq_1/fast_1p65V_125C {
    pulse {
        {0.0186 0.08773 0.191415 0.2951 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 2.5 ps at RESET_B_low at 0.46795 ns (bin/alcorn refine sg13g2_dllrq_1 fast_1p65V_125C, 2026-12-22)}
    }
}
set sg13g2_dllrq_1/fast_1p65V_m40C {
    pulse {
        {0.0186 0.08773 0.191415 0.2951 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 2.7 ps at RESET_B_low at 0.053165 ns (bin/alcorn refine sg13g2_dllrq_1 fast_1p65V_m40C, 2026-12-21)}
    }
}
set sg13g2_dllrq_1/slow_1p08V_125C {
    pulse {
        {0.0186 0.08773 0.139572 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.5074}
    }
    run {
        {pulse: grown 2 times against 3.5 ps, worst probe 3.5 ps at RESET_B_low at 2.1272 ns (bin/alcorn refine sg13g2_dllrq_1 slow_1p08V_125C, 2026-12-21)}
    }
}
set sg13g2_dllrq_1/slow_1p08V_m40C {
    pulse {
        {0.0186 0.053165 0.08773 0.113651 0.139572 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.1272 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 2.7 ps at RESET_B_low at 0.381525 ns (bin/alcorn refine sg13g2_dllrq_1 slow_1p08V_m40C, 2026-12-22)}
    }
}
set sg13g2_dllrq_1/slow_1p35V_125C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 2.9 ps at RESET_B_low at 0.139572 ns (bin/alcorn refine sg13g2_dllrq_1 slow_1p35V_125C, 2026-12-21)}
    }
}
set sg13g2_dllrq_1/slow_1p35V_m40C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 3.2 ps at RESET_B_low at 1.436 ns (bin/alcorn refine sg13g2_dllrq_1 slow_1p35V_m40C, 2026-12-22)}
    }
}
set sg13g2_dllrq_1/typ_1p20V_125C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 3.1 ps at RESET_B_low at 0.139572 ns (bin/alcorn refine sg13g2_dllrq_1 typ_1p20V_125C, 2026-12-21)}
    }
}
set sg13g2_dllrq_1/typ_1p20V_25C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 3.3 ps at RESET_B_low at 1.436 ns (bin/alcorn refine sg13g2_dllrq_1 typ_1p20V_25C, 2026-12-21)}
    }
}
set sg13g2_dllrq_1/typ_1p20V_m40C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 3.4 ps at RESET_B_low at 1.436 ns (bin/alcorn refine sg13g2_dllrq_1 typ_1p20V_m40C, 2026-12-21)}
    }
}
set sg13g2_dllrq_1/typ_1p50V_125C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 3.4 ps at RESET_B_low at 0.46795 ns (bin/alcorn refine sg13g2_dllrq_1 typ_1p50V_125C, 2026-12-21)}
    }
}
set sg13g2_dllrq_1/typ_1p50V_m40C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 2.8 ps at RESET_B_low at 0.8829 ns (bin/alcorn refine sg13g2_dllrq_1 typ_1p50V_m40C, 2026-12-21)}
    }
}
set sg13g2_lgcp_1/fast_1p32V_125C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 2.2 ps at CLK_low at 0.8829 ns (bin/alcorn refine sg13g2_lgcp_1 fast_1p32V_125C, 2026-12-22)}
    }
}
set sg13g2_lgcp_1/fast_1p32V_m40C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 2.7 ps at CLK_low at 0.8829 ns (bin/alcorn refine sg13g2_lgcp_1 fast_1p32V_m40C, 2026-12-21)}
    }
}
set sg13g2_lgcp_1/fast_1p65V_125C {
    pulse {
        {0.0186 0.08773 0.2951 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 2.9 ps at CLK_high at 0.191415 ns (bin/alcorn refine sg13g2_lgcp_1 fast_1p65V_125C, 2026-12-22)}
    }
}
set sg13g2_lgcp_1/fast_1p65V_m40C {
    pulse {
        {0.0186 0.08773 0.2951 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 2.7 ps at CLK_low at 0.191415 ns (bin/alcorn refine sg13g2_lgcp_1 fast_1p65V_m40C, 2026-12-21)}
    }
}
set sg13g2_lgcp_1/slow_1p08V_125C {
    hold_fall {
        {0.0186 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.2805 1.436 1.747 2.1272 2.5074}
        {0.0186 0.08773 0.139572 0.191415 0.243257 0.2951 0.46795 0.6408 0.8829 1.125 1.747 2.5074}
    }
    run {
        {hold_fall: grown 3 times against 3.5 ps, worst probe 3.3 ps at 2.1272 1.436 ns (bin/alcorn refine sg13g2_lgcp_1 slow_1p08V_125C, 2026-12-20)}
        {pulse: grown 2 times against 3.5 ps, worst probe 3.4 ps at CLK_low at 2.1272 ns (bin/alcorn refine sg13g2_lgcp_1 slow_1p08V_125C, 2026-12-21)}
    }
    pulse {
        {0.0186 0.08773 0.139572 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.5074}
    }
}
set sg13g2_lgcp_1/slow_1p08V_m40C {
    pulse {
        {0.0186 0.08773 0.113651 0.139572 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.1272 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 2.5 ps at CLK_low at 0.381525 ns (bin/alcorn refine sg13g2_lgcp_1 slow_1p08V_m40C, 2026-12-22)}
    }
}
set sg13g2_lgcp_1/slow_1p35V_125C {
    pulse {
        {0.0186 0.08773 0.191415 0.2951 0.46795 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 3.2 ps at CLK_low at 0.8829 ns (bin/alcorn refine sg13g2_lgcp_1 slow_1p35V_125C, 2026-12-21)}
    }
}
set sg13g2_lgcp_1/slow_1p35V_m40C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 3.1 ps at CLK_low at 1.436 ns (bin/alcorn refine sg13g2_lgcp_1 slow_1p35V_m40C, 2026-12-22)}
    }
}
set sg13g2_lgcp_1/typ_1p20V_125C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 2.5 ps at CLK_low at 1.436 ns (bin/alcorn refine sg13g2_lgcp_1 typ_1p20V_125C, 2026-12-21)}
    }
}
set sg13g2_lgcp_1/typ_1p20V_25C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 3.0 ps at CLK_low at 1.436 ns (bin/alcorn refine sg13g2_lgcp_1 typ_1p20V_25C, 2026-12-21)}
    }
}
set sg13g2_lgcp_1/typ_1p20V_m40C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 3.5 ps at CLK_low at 1.436 ns (bin/alcorn refine sg13g2_lgcp_1 typ_1p20V_m40C, 2026-12-21)}
    }
}
set sg13g2_lgcp_1/typ_1p50V_125C {
    pulse {
        {0.0186 0.08773 0.2951 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 3.3 ps at CLK_high at 0.191415 ns (bin/alcorn refine sg13g2_lgcp_1 typ_1p50V_125C, 2026-12-21)}
    }
}
set sg13g2_lgcp_1/typ_1p50V_m40C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 2.4 ps at CLK_low at 0.8829 ns (bin/alcorn refine sg13g2_lgcp_1 typ_1p50V_m40C, 2026-12-21)}
    }
}
set sg13g2_sdfbbp_1/fast_1p32V_125C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 2.8 ps at SET_B_low at 0.8829 ns (bin/alcorn refine sg13g2_sdfbbp_1 fast_1p32V_125C, 2026-12-22)}
    }
}
set sg13g2_sdfbbp_1/fast_1p32V_m40C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 3.3 ps at SET_B_low at 0.8829 ns (bin/alcorn refine sg13g2_sdfbbp_1 fast_1p32V_m40C, 2026-12-21)}
    }
}
set sg13g2_sdfbbp_1/fast_1p65V_125C {
    pulse {
        {0.0186 0.08773 0.191415 0.2951 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 3.0 ps at CLK_low at 0.053165 ns (bin/alcorn refine sg13g2_sdfbbp_1 fast_1p65V_125C, 2026-12-22)}
    }
}
set sg13g2_sdfbbp_1/fast_1p65V_m40C {
    pulse {
        {0.0186 0.08773 0.191415 0.2951 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 3.2 ps at CLK_low at 0.053165 ns (bin/alcorn refine sg13g2_sdfbbp_1 fast_1p65V_m40C, 2026-12-21)}
    }
}
set sg13g2_sdfbbp_1/slow_1p08V_125C {
    pulse {
        {0.0186 0.08773 0.113651 0.139572 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.1272 2.5074}
    }
    run {
        {pulse: grown 3 times against 3.5 ps, worst probe 2.9 ps at SET_B_low at 0.381525 ns (bin/alcorn refine sg13g2_sdfbbp_1 slow_1p08V_125C, 2026-12-21)}
    }
}
set sg13g2_sdfbbp_1/slow_1p08V_m40C {
    pulse {
        {0.0186 0.08773 0.113651 0.139572 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.1272 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 2.9 ps at CLK_low at 0.165494 ns (bin/alcorn refine sg13g2_sdfbbp_1 slow_1p08V_m40C, 2026-12-22)}
    }
}
set sg13g2_sdfbbp_1/slow_1p35V_125C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 3.3 ps at SET_B_low at 0.139572 ns (bin/alcorn refine sg13g2_sdfbbp_1 slow_1p35V_125C, 2026-12-21)}
    }
}
set sg13g2_sdfbbp_1/slow_1p35V_m40C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 3.4 ps at SET_B_low at 0.139572 ns (bin/alcorn refine sg13g2_sdfbbp_1 slow_1p35V_m40C, 2026-12-22)}
    }
}
set sg13g2_sdfbbp_1/typ_1p20V_125C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 3.3 ps at SET_B_low at 0.139572 ns (bin/alcorn refine sg13g2_sdfbbp_1 typ_1p20V_125C, 2026-12-21)}
    }
}
set sg13g2_sdfbbp_1/typ_1p20V_25C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 3.3 ps at SET_B_low at 0.139572 ns (bin/alcorn refine sg13g2_sdfbbp_1 typ_1p20V_25C, 2026-12-21)}
    }
}
set sg13g2_sdfbbp_1/typ_1p20V_m40C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 3.2 ps at SET_B_low at 0.139572 ns (bin/alcorn refine sg13g2_sdfbbp_1 typ_1p20V_m40C, 2026-12-21)}
    }
}
set sg13g2_sdfbbp_1/typ_1p50V_125C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: grown once against 3.5 ps, worst probe 2.8 ps at RESET_B_low at 0.8829 ns (bin/alcorn refine sg13g2_sdfbbp_1 typ_1p50V_125C, 2026-12-21)}
        {non_seq_setup_rise: grown 2 times against 3.5 ps, worst probe 3.0 ps at 0.08773 0.243257 ns (bin/alcorn refine sg13g2_sdfbbp_1 typ_1p50V_125C, 2026-12-21)}
    }
    non_seq_setup_rise {
        {0.0186 0.053165 0.08773 0.139572 0.191415 0.243257 0.2951 0.381525 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.5074}
        {0.0186 0.08773 0.191415 0.2951 0.381525 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.1272 2.5074}
    }
}
set sg13g2_sdfbbp_1/typ_1p50V_25C {
    recovery_rise_SET_B {
        {0.0186 0.08773 0.2951 0.6408 0.76185 0.8829 1.00395 1.125 1.2805 1.436 1.5915 1.747 1.9371 2.1272 2.3173 2.5074}
        {0.0186 0.08773 0.139572 0.191415 0.2951 0.381525 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.1272 2.5074}
    }
    run {
        {recovery_rise_SET_B: grown 2 times against 3.5 ps, worst probe 3.2 ps at 0.46795 0.053165 ns (bin/alcorn refine sg13g2_sdfbbp_1 typ_1p50V_25C, 2026-12-20)}
    }
}
set sg13g2_sdfbbp_1/typ_1p50V_m40C {
    pulse {
        {0.0186 0.053165 0.08773 0.191415 0.2951 0.46795 0.6408 1.125 1.747 2.5074}
    }
    run {
        {pulse: kept as started against 3.5 ps, worst probe 3.0 ps at SET_B_low at 0.8829 ns (bin/alcorn refine sg13g2_sdfbbp_1 typ_1p50V_m40C, 2026-12-21)}
        {non_seq_setup_rise: grown 3 times against 3.5 ps, worst probe 2.6 ps at 0.243257 0.381525 ns (bin/alcorn refine sg13g2_sdfbbp_1 typ_1p50V_m40C, 2026-12-21)}
    }
    non_seq_setup_rise {
        {0.0186 0.053165 0.08773 0.113651 0.139572 0.191415 0.243257 0.2951 0.381525 0.46795 0.554375 0.6408 0.8829 1.125 1.436 1.747 2.5074}
        {0.0186 0.08773 0.139572 0.191415 0.2951 0.46795 0.6408 0.8829 1.125 1.436 1.747 2.1272 2.5074}
    }
}
