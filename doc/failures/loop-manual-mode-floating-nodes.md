# Operating point lost with agc_en low

With agc_en low, every whole-chain bench that starts from an operating point in manual mode (vce, s11, iip3, compression) stopped at slow_cold with 'timestep too small', which ngspice pinned on the tap 1 pair (xgm.xq1p). The gain bench failed the same way at slow_cold near vctrl 0.78 V and at the ff, -40 C, 1.71 V crossing. Tail floors in the gm array did not help, so the pair was not the cause.

Three integrator nodes had no DC path while agc_en was low: the source of the output sink and clamp mirrors (ksrc, behind the open MKE), the input pair's tail (behind the open MSE) and the source of the output PMOS (osrc, behind the open MOE). With only junction leakage on them, Newton and gmin stepping wandered between solutions that differed by a volt on osrc. The sink, threshold and top-clamp mirrors are now switched at their gates (MKE passes ibias to kg, MKGO holds kg low), so their sources stay on vss. A 25 nA floor (MTK) keeps the pair's tail defined, and a weak NMOS (MOK) holds the output source low in manual mode, where MO and MR stay off. The manual-mode operating point at slow_cold now converges directly at vctrl 0.2, 0.78 and 1.0 V.
