* coarse (behavioural): 28 taps, 25 ps a stage; TA = OR of even (tap AND Ck), TB of odd.
.subckt coarse IN C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27 TA TB VDD VSS
Aa [IN C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27] [t0 dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dc10 dc11 dc12 dc13 dc14 dc15 dc16 dc17 dc18 dc19 dc20 dc21 dc22 dc23 dc24 dc25 dc26 dc27] bv_adc
.model stage d_buffer(rise_delay=25p fall_delay=25p input_load=1e-16)
.model sel d_and(rise_delay=1p fall_delay=1p input_load=1e-16)
.model orr d_or(rise_delay=4p fall_delay=4p input_load=1e-16)
As1 t0 t1 stage
As2 t1 t2 stage
As3 t2 t3 stage
As4 t3 t4 stage
As5 t4 t5 stage
As6 t5 t6 stage
As7 t6 t7 stage
As8 t7 t8 stage
As9 t8 t9 stage
As10 t9 t10 stage
As11 t10 t11 stage
As12 t11 t12 stage
As13 t12 t13 stage
As14 t13 t14 stage
As15 t14 t15 stage
As16 t15 t16 stage
As17 t16 t17 stage
As18 t17 t18 stage
As19 t18 t19 stage
As20 t19 t20 stage
As21 t20 t21 stage
As22 t21 t22 stage
As23 t22 t23 stage
As24 t23 t24 stage
As25 t24 t25 stage
As26 t25 t26 stage
As27 t26 t27 stage
Ag0 [t0 dc0] g0 sel
Ag1 [t1 dc1] g1 sel
Ag2 [t2 dc2] g2 sel
Ag3 [t3 dc3] g3 sel
Ag4 [t4 dc4] g4 sel
Ag5 [t5 dc5] g5 sel
Ag6 [t6 dc6] g6 sel
Ag7 [t7 dc7] g7 sel
Ag8 [t8 dc8] g8 sel
Ag9 [t9 dc9] g9 sel
Ag10 [t10 dc10] g10 sel
Ag11 [t11 dc11] g11 sel
Ag12 [t12 dc12] g12 sel
Ag13 [t13 dc13] g13 sel
Ag14 [t14 dc14] g14 sel
Ag15 [t15 dc15] g15 sel
Ag16 [t16 dc16] g16 sel
Ag17 [t17 dc17] g17 sel
Ag18 [t18 dc18] g18 sel
Ag19 [t19 dc19] g19 sel
Ag20 [t20 dc20] g20 sel
Ag21 [t21 dc21] g21 sel
Ag22 [t22 dc22] g22 sel
Ag23 [t23 dc23] g23 sel
Ag24 [t24 dc24] g24 sel
Ag25 [t25 dc25] g25 sel
Ag26 [t26 dc26] g26 sel
Ag27 [t27 dc27] g27 sel
Aoa [g0 g2 g4 g6 g8 g10 g12 g14 g16 g18 g20 g22 g24 g26 ] dta orr
Aob [g1 g3 g5 g7 g9 g11 g13 g15 g17 g19 g21 g23 g25 g27 ] dtb orr
Ao [dta dtb] [TA TB] bv_dac
.ends coarse
