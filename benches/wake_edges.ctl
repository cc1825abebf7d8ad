*ng_script
* Rising edges of the 0/1 vector above, one per sample that is 1 after a 0, plus a first
* sample that is already 1; printed as wake_edges
let points = length(above)
let now = above[1,points-1]
let before = above[0,points-2]
let edges = above[0] + mean(now*(1-before))*(points-1)
echo "wake_edges = $&edges"
