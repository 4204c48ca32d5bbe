figure echoed as a word
v1 a 0 dc 1
r1 a 0 1k
.control
op
echo "vout = abc"
.endc
.end
