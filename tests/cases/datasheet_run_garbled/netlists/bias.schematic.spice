* bias schematic
