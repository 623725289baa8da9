* event sources of the neuron bench, written by benches/neuron_train.tcl
vexc_ev exc_ev_source 0 pwl(
+ 0 0
+ 200.0000u 0
+ 200.0050u {vdd}
+ 201.5000u {vdd}
+ 201.5050u 0
+ 204.0000u 0
+ 204.0050u {vdd}
+ 205.5000u {vdd}
+ 205.5050u 0
+ 208.0000u 0
+ 208.0050u {vdd}
+ 209.5000u {vdd}
+ 209.5050u 0
+ 212.0000u 0
+ 212.0050u {vdd}
+ 213.5000u {vdd}
+ 213.5050u 0
+ 216.0000u 0
+ 216.0050u {vdd}
+ 217.5000u {vdd}
+ 217.5050u 0
+ 220.0000u 0
+ 220.0050u {vdd}
+ 221.5000u {vdd}
+ 221.5050u 0
+ 224.0000u 0
+ 224.0050u {vdd}
+ 225.5000u {vdd}
+ 225.5050u 0
+ 228.0000u 0
+ 228.0050u {vdd}
+ 229.5000u {vdd}
+ 229.5050u 0
+ 232.0000u 0
+ 232.0050u {vdd}
+ 233.5000u {vdd}
+ 233.5050u 0
+ 236.0000u 0
+ 236.0050u {vdd}
+ 237.5000u {vdd}
+ 237.5050u 0
+ 240.0000u 0
+ 240.0050u {vdd}
+ 241.5000u {vdd}
+ 241.5050u 0
+ 244.0000u 0
+ 244.0050u {vdd}
+ 245.5000u {vdd}
+ 245.5050u 0
+ 284.0000u 0
+ 284.0050u {vdd}
+ 285.5000u {vdd}
+ 285.5050u 0
+ 288.0000u 0
+ 288.0050u {vdd}
+ 289.5000u {vdd}
+ 289.5050u 0
+ 292.0000u 0
+ 292.0050u {vdd}
+ 293.5000u {vdd}
+ 293.5050u 0
+ 296.0000u 0
+ 296.0050u {vdd}
+ 297.5000u {vdd}
+ 297.5050u 0
+ 300.0000u 0
+ 300.0050u {vdd}
+ 301.5000u {vdd}
+ 301.5050u 0
+ 304.0000u 0
+ 304.0050u {vdd}
+ 305.5000u {vdd}
+ 305.5050u 0
+ 308.0000u 0
+ 308.0050u {vdd}
+ 309.5000u {vdd}
+ 309.5050u 0
+ 312.0000u 0
+ 312.0050u {vdd}
+ 313.5000u {vdd}
+ 313.5050u 0
+ 316.0000u 0
+ 316.0050u {vdd}
+ 317.5000u {vdd}
+ 317.5050u 0
+ 320.0000u 0
+ 320.0050u {vdd}
+ 321.5000u {vdd}
+ 321.5050u 0
+ 324.0000u 0
+ 324.0050u {vdd}
+ 325.5000u {vdd}
+ 325.5050u 0
+ 328.0000u 0
+ 328.0050u {vdd}
+ 329.5000u {vdd}
+ 329.5050u 0
+ 368.0000u 0
+ 368.0050u {vdd}
+ 369.5000u {vdd}
+ 369.5050u 0
+ 372.0000u 0
+ 372.0050u {vdd}
+ 373.5000u {vdd}
+ 373.5050u 0
+ 376.0000u 0
+ 376.0050u {vdd}
+ 377.5000u {vdd}
+ 377.5050u 0
+ 380.0000u 0
+ 380.0050u {vdd}
+ 381.5000u {vdd}
+ 381.5050u 0
+ 384.0000u 0
+ 384.0050u {vdd}
+ 385.5000u {vdd}
+ 385.5050u 0
+ 388.0000u 0
+ 388.0050u {vdd}
+ 389.5000u {vdd}
+ 389.5050u 0
+ 392.0000u 0
+ 392.0050u {vdd}
+ 393.5000u {vdd}
+ 393.5050u 0
+ 396.0000u 0
+ 396.0050u {vdd}
+ 397.5000u {vdd}
+ 397.5050u 0
+ 400.0000u 0
+ 400.0050u {vdd}
+ 401.5000u {vdd}
+ 401.5050u 0
+ 404.0000u 0
+ 404.0050u {vdd}
+ 405.5000u {vdd}
+ 405.5050u 0
+ 408.0000u 0
+ 408.0050u {vdd}
+ 409.5000u {vdd}
+ 409.5050u 0
+ 412.0000u 0
+ 412.0050u {vdd}
+ 413.5000u {vdd}
+ 413.5050u 0
+ 452.0000u 0
+ 452.0050u {vdd}
+ 453.5000u {vdd}
+ 453.5050u 0
+ 456.0000u 0
+ 456.0050u {vdd}
+ 457.5000u {vdd}
+ 457.5050u 0
+ 460.0000u 0
+ 460.0050u {vdd}
+ 461.5000u {vdd}
+ 461.5050u 0
+ 464.0000u 0
+ 464.0050u {vdd}
+ 465.5000u {vdd}
+ 465.5050u 0
+ 468.0000u 0
+ 468.0050u {vdd}
+ 469.5000u {vdd}
+ 469.5050u 0
+ 472.0000u 0
+ 472.0050u {vdd}
+ 473.5000u {vdd}
+ 473.5050u 0
+ 476.0000u 0
+ 476.0050u {vdd}
+ 477.5000u {vdd}
+ 477.5050u 0
+ 480.0000u 0
+ 480.0050u {vdd}
+ 481.5000u {vdd}
+ 481.5050u 0
+ 484.0000u 0
+ 484.0050u {vdd}
+ 485.5000u {vdd}
+ 485.5050u 0
+ 488.0000u 0
+ 488.0050u {vdd}
+ 489.5000u {vdd}
+ 489.5050u 0
+ 492.0000u 0
+ 492.0050u {vdd}
+ 493.5000u {vdd}
+ 493.5050u 0
+ 496.0000u 0
+ 496.0050u {vdd}
+ 497.5000u {vdd}
+ 497.5050u 0
+ 536.0000u 0
+ 536.0050u {vdd}
+ 537.5000u {vdd}
+ 537.5050u 0
+ 540.0000u 0
+ 540.0050u {vdd}
+ 541.5000u {vdd}
+ 541.5050u 0
+ 544.0000u 0
+ 544.0050u {vdd}
+ 545.5000u {vdd}
+ 545.5050u 0
+ 548.0000u 0
+ 548.0050u {vdd}
+ 549.5000u {vdd}
+ 549.5050u 0
+ 552.0000u 0
+ 552.0050u {vdd}
+ 553.5000u {vdd}
+ 553.5050u 0
+ 556.0000u 0
+ 556.0050u {vdd}
+ 557.5000u {vdd}
+ 557.5050u 0
+ )
rexc_ev exc_ev_source exc_ev 1k
vexc_w3 exc_w3_source 0 pwl(
+ 0 0
+ 199.0000u 0
+ 199.0050u {vdd}
+ 211.0000u {vdd}
+ 211.0050u 0
+ 215.0000u 0
+ 215.0050u {vdd}
+ 235.0000u {vdd}
+ 235.0050u 0
+ 239.0000u 0
+ 239.0050u {vdd}
+ 291.0000u {vdd}
+ 291.0050u 0
+ 295.0000u 0
+ 295.0050u {vdd}
+ 311.0000u {vdd}
+ 311.0050u 0
+ 315.0000u 0
+ 315.0050u {vdd}
+ 387.0000u {vdd}
+ 387.0050u 0
+ 391.0000u 0
+ 391.0050u {vdd}
+ 403.0000u {vdd}
+ 403.0050u 0
+ 407.0000u 0
+ 407.0050u {vdd}
+ 467.0000u {vdd}
+ 467.0050u 0
+ 471.0000u 0
+ 471.0050u {vdd}
+ 487.0000u {vdd}
+ 487.0050u 0
+ 491.0000u 0
+ 491.0050u {vdd}
+ 539.0000u {vdd}
+ 539.0050u 0
+ 543.0000u 0
+ 543.0050u {vdd}
+ )
rexc_w3 exc_w3_source exc_w3 1k
vexc_w2 exc_w2_source 0 pwl(
+ 0 0
+ 199.0000u 0
+ 199.0050u {vdd}
+ 203.0000u {vdd}
+ 203.0050u 0
+ 207.0000u 0
+ 207.0050u {vdd}
+ 215.0000u {vdd}
+ 215.0050u 0
+ 219.0000u 0
+ 219.0050u {vdd}
+ 223.0000u {vdd}
+ 223.0050u 0
+ 227.0000u 0
+ 227.0050u {vdd}
+ 231.0000u {vdd}
+ 231.0050u 0
+ 235.0000u 0
+ 235.0050u {vdd}
+ 243.0000u {vdd}
+ 243.0050u 0
+ 287.0000u 0
+ 287.0050u {vdd}
+ 299.0000u {vdd}
+ 299.0050u 0
+ 303.0000u 0
+ 303.0050u {vdd}
+ 307.0000u {vdd}
+ 307.0050u 0
+ 311.0000u 0
+ 311.0050u {vdd}
+ 319.0000u {vdd}
+ 319.0050u 0
+ 367.0000u 0
+ 367.0050u {vdd}
+ 371.0000u {vdd}
+ 371.0050u 0
+ 383.0000u 0
+ 383.0050u {vdd}
+ 395.0000u {vdd}
+ 395.0050u 0
+ 399.0000u 0
+ 399.0050u {vdd}
+ 407.0000u {vdd}
+ 407.0050u 0
+ 411.0000u 0
+ 411.0050u {vdd}
+ 451.0000u {vdd}
+ 451.0050u 0
+ 455.0000u 0
+ 455.0050u {vdd}
+ 459.0000u {vdd}
+ 459.0050u 0
+ 463.0000u 0
+ 463.0050u {vdd}
+ 475.0000u {vdd}
+ 475.0050u 0
+ 479.0000u 0
+ 479.0050u {vdd}
+ 483.0000u {vdd}
+ 483.0050u 0
+ 487.0000u 0
+ 487.0050u {vdd}
+ 491.0000u {vdd}
+ 491.0050u 0
+ 539.0000u 0
+ 539.0050u {vdd}
+ 547.0000u {vdd}
+ 547.0050u 0
+ 551.0000u 0
+ 551.0050u {vdd}
+ 555.0000u {vdd}
+ 555.0050u 0
+ )
rexc_w2 exc_w2_source exc_w2 1k
vexc_w1 exc_w1_source 0 pwl(
+ 0 0
+ 207.0000u 0
+ 207.0050u {vdd}
+ 219.0000u {vdd}
+ 219.0050u 0
+ 227.0000u 0
+ 227.0050u {vdd}
+ 239.0000u {vdd}
+ 239.0050u 0
+ 283.0000u 0
+ 283.0050u {vdd}
+ 295.0000u {vdd}
+ 295.0050u 0
+ 303.0000u 0
+ 303.0050u {vdd}
+ 315.0000u {vdd}
+ 315.0050u 0
+ 323.0000u 0
+ 323.0050u {vdd}
+ 371.0000u {vdd}
+ 371.0050u 0
+ 375.0000u 0
+ 375.0050u {vdd}
+ 379.0000u {vdd}
+ 379.0050u 0
+ 383.0000u 0
+ 383.0050u {vdd}
+ 391.0000u {vdd}
+ 391.0050u 0
+ 395.0000u 0
+ 395.0050u {vdd}
+ 399.0000u {vdd}
+ 399.0050u 0
+ 403.0000u 0
+ 403.0050u {vdd}
+ 407.0000u {vdd}
+ 407.0050u 0
+ 459.0000u 0
+ 459.0050u {vdd}
+ 471.0000u {vdd}
+ 471.0050u 0
+ 479.0000u 0
+ 479.0050u {vdd}
+ 543.0000u {vdd}
+ 543.0050u 0
+ 551.0000u 0
+ 551.0050u {vdd}
+ )
rexc_w1 exc_w1_source exc_w1 1k
vexc_w0 exc_w0_source 0 pwl(
+ 0 0
+ 203.0000u 0
+ 203.0050u {vdd}
+ 223.0000u {vdd}
+ 223.0050u 0
+ 243.0000u 0
+ 243.0050u {vdd}
+ 283.0000u {vdd}
+ 283.0050u 0
+ 299.0000u 0
+ 299.0050u {vdd}
+ 319.0000u {vdd}
+ 319.0050u 0
+ 327.0000u 0
+ 327.0050u {vdd}
+ 371.0000u {vdd}
+ 371.0050u 0
+ 375.0000u 0
+ 375.0050u {vdd}
+ 383.0000u {vdd}
+ 383.0050u 0
+ 387.0000u 0
+ 387.0050u {vdd}
+ 391.0000u {vdd}
+ 391.0050u 0
+ 399.0000u 0
+ 399.0050u {vdd}
+ 403.0000u {vdd}
+ 403.0050u 0
+ 407.0000u 0
+ 407.0050u {vdd}
+ 411.0000u {vdd}
+ 411.0050u 0
+ 451.0000u 0
+ 451.0050u {vdd}
+ 459.0000u {vdd}
+ 459.0050u 0
+ 463.0000u 0
+ 463.0050u {vdd}
+ 467.0000u {vdd}
+ 467.0050u 0
+ 483.0000u 0
+ 483.0050u {vdd}
+ 491.0000u {vdd}
+ 491.0050u 0
+ 495.0000u 0
+ 495.0050u {vdd}
+ 535.0000u {vdd}
+ 535.0050u 0
+ 539.0000u 0
+ 539.0050u {vdd}
+ 543.0000u {vdd}
+ 543.0050u 0
+ 547.0000u 0
+ 547.0050u {vdd}
+ )
rexc_w0 exc_w0_source exc_w0 1k
vinh_ev inh_ev_source 0 pwl(
+ 0 0
+ 204.0000u 0
+ 204.0050u {vdd}
+ 205.5000u {vdd}
+ 205.5050u 0
+ 216.0000u 0
+ 216.0050u {vdd}
+ 217.5000u {vdd}
+ 217.5050u 0
+ 232.0000u 0
+ 232.0050u {vdd}
+ 233.5000u {vdd}
+ 233.5050u 0
+ 292.0000u 0
+ 292.0050u {vdd}
+ 293.5000u {vdd}
+ 293.5050u 0
+ 308.0000u 0
+ 308.0050u {vdd}
+ 309.5000u {vdd}
+ 309.5050u 0
+ 380.0000u 0
+ 380.0050u {vdd}
+ 381.5000u {vdd}
+ 381.5050u 0
+ 404.0000u 0
+ 404.0050u {vdd}
+ 405.5000u {vdd}
+ 405.5050u 0
+ 452.0000u 0
+ 452.0050u {vdd}
+ 453.5000u {vdd}
+ 453.5050u 0
+ 472.0000u 0
+ 472.0050u {vdd}
+ 473.5000u {vdd}
+ 473.5050u 0
+ 492.0000u 0
+ 492.0050u {vdd}
+ 493.5000u {vdd}
+ 493.5050u 0
+ 544.0000u 0
+ 544.0050u {vdd}
+ 545.5000u {vdd}
+ 545.5050u 0
+ )
rinh_ev inh_ev_source inh_ev 1k
vinh_w3 inh_w3_source 0 pwl(
+ 0 0
+ )
rinh_w3 inh_w3_source inh_w3 1k
vinh_w2 inh_w2_source 0 pwl(
+ 0 0
+ 291.0000u 0
+ 291.0050u {vdd}
+ 295.0000u {vdd}
+ 295.0050u 0
+ 379.0000u 0
+ 379.0050u {vdd}
+ 383.0000u {vdd}
+ 383.0050u 0
+ 543.0000u 0
+ 543.0050u {vdd}
+ 547.0000u {vdd}
+ 547.0050u 0
+ )
rinh_w2 inh_w2_source inh_w2 1k
vinh_w1 inh_w1_source 0 pwl(
+ 0 0
+ 203.0000u 0
+ 203.0050u {vdd}
+ 207.0000u {vdd}
+ 207.0050u 0
+ 215.0000u 0
+ 215.0050u {vdd}
+ 219.0000u {vdd}
+ 219.0050u 0
+ 307.0000u 0
+ 307.0050u {vdd}
+ 311.0000u {vdd}
+ 311.0050u 0
+ 451.0000u 0
+ 451.0050u {vdd}
+ 455.0000u {vdd}
+ 455.0050u 0
+ 471.0000u 0
+ 471.0050u {vdd}
+ 475.0000u {vdd}
+ 475.0050u 0
+ )
rinh_w1 inh_w1_source inh_w1 1k
vinh_w0 inh_w0_source 0 pwl(
+ 0 0
+ 203.0000u 0
+ 203.0050u {vdd}
+ 207.0000u {vdd}
+ 207.0050u 0
+ 231.0000u 0
+ 231.0050u {vdd}
+ 235.0000u {vdd}
+ 235.0050u 0
+ 379.0000u 0
+ 379.0050u {vdd}
+ 383.0000u {vdd}
+ 383.0050u 0
+ 403.0000u 0
+ 403.0050u {vdd}
+ 407.0000u {vdd}
+ 407.0050u 0
+ 471.0000u 0
+ 471.0050u {vdd}
+ 475.0000u {vdd}
+ 475.0050u 0
+ 491.0000u 0
+ 491.0050u {vdd}
+ 495.0000u {vdd}
+ 495.0050u 0
+ )
rinh_w0 inh_w0_source inh_w0 1k
