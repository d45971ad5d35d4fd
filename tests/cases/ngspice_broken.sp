Deck that includes a file that does not exist
.include no_such_model_file.spice
v1 top 0 1
.control
op
echo "middle = $&v(top)"
.endc
.end
