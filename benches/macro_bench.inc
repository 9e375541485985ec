* macro bench harness: kit buffers on every input, a kit flip-flop's D pin and 10 fF on every Q
* the bench's own cells sit on vbench so the macro's supply current is its own

* inputs
Xbcsb csb csb_src vbench 0 sg13g2_buf_2
Xbweb web web_src vbench 0 sg13g2_buf_2
Xba0 a0 a0_src vbench 0 sg13g2_buf_2
Xba1 a1 a1_src vbench 0 sg13g2_buf_2
Xba2 a2 a2_src vbench 0 sg13g2_buf_2
Xba3 a3 a3_src vbench 0 sg13g2_buf_2
Xbd0 d0 d0_src vbench 0 sg13g2_buf_2
Xbd1 d1 d1_src vbench 0 sg13g2_buf_2
Xbd2 d2 d2_src vbench 0 sg13g2_buf_2
Xbd3 d3 d3_src vbench 0 sg13g2_buf_2
Xbd4 d4 d4_src vbench 0 sg13g2_buf_2
Xbd5 d5 d5_src vbench 0 sg13g2_buf_2
Xbd6 d6 d6_src vbench 0 sg13g2_buf_2
Xbd7 d7 d7_src vbench 0 sg13g2_buf_2
Xbd8 d8 d8_src vbench 0 sg13g2_buf_2
Xbd9 d9 d9_src vbench 0 sg13g2_buf_2
Xbd10 d10 d10_src vbench 0 sg13g2_buf_2
Xbd11 d11 d11_src vbench 0 sg13g2_buf_2
Xbd12 d12 d12_src vbench 0 sg13g2_buf_2
Xbd13 d13 d13_src vbench 0 sg13g2_buf_2
Xbd14 d14 d14_src vbench 0 sg13g2_buf_2
Xbd15 d15 d15_src vbench 0 sg13g2_buf_2

* macro
Xdut csb web a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vmacro 0 unaset

* output loads, flip-flops held in reset with the clock low
Xff0 ff0 0 q0 0 vbench 0 sg13g2_dfrbpq_1
Xff1 ff1 0 q1 0 vbench 0 sg13g2_dfrbpq_1
Xff2 ff2 0 q2 0 vbench 0 sg13g2_dfrbpq_1
Xff3 ff3 0 q3 0 vbench 0 sg13g2_dfrbpq_1
Xff4 ff4 0 q4 0 vbench 0 sg13g2_dfrbpq_1
Xff5 ff5 0 q5 0 vbench 0 sg13g2_dfrbpq_1
Xff6 ff6 0 q6 0 vbench 0 sg13g2_dfrbpq_1
Xff7 ff7 0 q7 0 vbench 0 sg13g2_dfrbpq_1
Xff8 ff8 0 q8 0 vbench 0 sg13g2_dfrbpq_1
Xff9 ff9 0 q9 0 vbench 0 sg13g2_dfrbpq_1
Xff10 ff10 0 q10 0 vbench 0 sg13g2_dfrbpq_1
Xff11 ff11 0 q11 0 vbench 0 sg13g2_dfrbpq_1
Xff12 ff12 0 q12 0 vbench 0 sg13g2_dfrbpq_1
Xff13 ff13 0 q13 0 vbench 0 sg13g2_dfrbpq_1
Xff14 ff14 0 q14 0 vbench 0 sg13g2_dfrbpq_1
Xff15 ff15 0 q15 0 vbench 0 sg13g2_dfrbpq_1
Xcq0 q0 0 cparasitic c=10f
Xcq1 q1 0 cparasitic c=10f
Xcq2 q2 0 cparasitic c=10f
Xcq3 q3 0 cparasitic c=10f
Xcq4 q4 0 cparasitic c=10f
Xcq5 q5 0 cparasitic c=10f
Xcq6 q6 0 cparasitic c=10f
Xcq7 q7 0 cparasitic c=10f
Xcq8 q8 0 cparasitic c=10f
Xcq9 q9 0 cparasitic c=10f
Xcq10 q10 0 cparasitic c=10f
Xcq11 q11 0 cparasitic c=10f
Xcq12 q12 0 cparasitic c=10f
Xcq13 q13 0 cparasitic c=10f
Xcq14 q14 0 cparasitic c=10f
Xcq15 q15 0 cparasitic c=10f
