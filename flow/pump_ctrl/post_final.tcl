#-----------------------------------------------------------------------
# post_final.tcl
# End of the final report, ahead of its images
#-----------------------------------------------------------------------

# The stock final report then saves images through the GUI. With no
# display, a failed GUI call there (GUI-0111 on a dummy clock load) leaves
# openroad waiting forever, so the step ends here with its metrics written.
exit
