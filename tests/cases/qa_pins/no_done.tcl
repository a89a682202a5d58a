# an OpenROAD script that ends without the kit's last line, for the kit's tests
puts "a script that stops early"
