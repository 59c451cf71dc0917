// no parameters here
